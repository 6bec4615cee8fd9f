* ==============================================================================
* residue.spice   stage-2 residue integrator with fine error feedback
* ==============================================================================

* ------------------------------------------------------------------------------
* Eight 6.25 fF units, each its own instance for mismatch
* ------------------------------------------------------------------------------
.subckt residue_mim8 TOP BOT VSS
XU1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62
XU2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62
XU3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62
XU4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62
XU5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62
XU6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62
XU7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62
XU8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62
* estimate: bottom plate and strap to substrate, 8 % of 50 fF
CBOT BOT VSS 4f
.ends residue_mim8

* ------------------------------------------------------------------------------
* One fine DAC bit, both sides: reset to VCM in P2, +-VREF in P1D
* ------------------------------------------------------------------------------
* Every pair that passes V1, W or VCM is low-Vt: at ss, -40 C and 1.62 V a
* regular-Vt pair passing 0.9 V is nearly off.
.subckt residue_finebit TOPP TOPN VDD VSS VREFP VREFN VCM P2 P2B FU FUB FD FDB
XCP TOPP BP sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62
XCN TOPN BN sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62
* estimate: bottom plate and strap, 8 % of 6.25 fF
CBP BP VSS 0.5f
CBN BN VSS 0.5f

* P side: up on FU, down on FD
XPU BP FUB VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD BP FD VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRN BP P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPRP BP P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N side: the opposite references
XNU BN FDB VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND BN FU VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNRN BN P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNRP BN P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends residue_finebit

* ------------------------------------------------------------------------------
* One coarse DAC segment (8 units), both sides: V1 in P1, +-VREF in P2
* ------------------------------------------------------------------------------
.subckt residue_coarseseg TOPP TOPN V1P V1N VDD VSS VREFP VREFN P1 P1B CU CUB CD CDB
XCP TOPP BP VSS residue_mim8
XCN TOPN BN VSS residue_mim8

* V1 sampling
XSPN BP P1 V1P VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSPP BP P1B V1P VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSNN BN P1 V1N VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSNP BN P1B V1N VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* coarse bit
XPU BP CUB VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD BP CD VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNU BN CDB VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND BN CU VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends residue_coarseseg

* ------------------------------------------------------------------------------
* Residue integrator: C1 = 128 units, Cf = 16, fine DAC 15 a side
* ------------------------------------------------------------------------------
.subckt residue VDD VSS V1P V1N VREFP VREFN VCM VCMI IREF
+ P1 P1B P1E P1EB P2 P2B P2E P2EB YP YPB YZ YZB YN YNB
+ CU0 CU1 CU2 CUB0 CUB1 CUB2 CD0 CD1 CD2 CDB0 CDB1 CDB2
+ FU0 FU1 FU2 FU3 FU4 FU5 FU6 FU7 FU8 FU9 FU10 FU11 FU12 FU13 FU14
+ FUB0 FUB1 FUB2 FUB3 FUB4 FUB5 FUB6 FUB7 FUB8 FUB9 FUB10 FUB11 FUB12 FUB13 FUB14
+ FD0 FD1 FD2 FD3 FD4 FD5 FD6 FD7 FD8 FD9 FD10 FD11 FD12 FD13 FD14
+ FDB0 FDB1 FDB2 FDB3 FDB4 FDB5 FDB6 FDB7 FDB8 FDB9 FDB10 FDB11 FDB12 FDB13 FDB14
+ WP WN FBP FBN CMO CMI

* C1, Y1 part: 64 units a side
XYP1 T1P BYP VSS residue_mim8
XYP2 T1P BYP VSS residue_mim8
XYP3 T1P BYP VSS residue_mim8
XYP4 T1P BYP VSS residue_mim8
XYP5 T1P BYP VSS residue_mim8
XYP6 T1P BYP VSS residue_mim8
XYP7 T1P BYP VSS residue_mim8
XYP8 T1P BYP VSS residue_mim8
XYN1 T1N BYN VSS residue_mim8
XYN2 T1N BYN VSS residue_mim8
XYN3 T1N BYN VSS residue_mim8
XYN4 T1N BYN VSS residue_mim8
XYN5 T1N BYN VSS residue_mim8
XYN6 T1N BYN VSS residue_mim8
XYN7 T1N BYN VSS residue_mim8
XYN8 T1N BYN VSS residue_mim8

* Y1 part: V1 in P1. Every V1 switch of C1 is three times the first cut, so
* C1 loads OTA1 in P1 up to its crossover and serves as its P1 compensation.
XYSPN BYP P1 V1P VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XYSPP BYP P1B V1P VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XYSNN BYN P1 V1N VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XYSNP BYN P1B V1N VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Y1 part: three-level DAC in P2
XYPU BYP YPB VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XYPZN BYP YZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XYPZP BYP YZB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XYPD BYP YN VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XYNU BYN YNB VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XYNZN BYN YZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XYNZP BYN YZB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XYND BYN YP VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* C1, coarse part: 3 segments of 8 units
XCS0 T1P T1N V1P V1N VDD VSS VREFP VREFN P1 P1B CU0 CUB0 CD0 CDB0 residue_coarseseg
XCS1 T1P T1N V1P V1N VDD VSS VREFP VREFN P1 P1B CU1 CUB1 CD1 CDB1 residue_coarseseg
XCS2 T1P T1N V1P V1N VDD VSS VREFP VREFN P1 P1B CU2 CUB2 CD2 CDB2 residue_coarseseg

* C1, zero part: 40 units a side, V1 in P1, VCM in P2
XZP1 T1P BZP VSS residue_mim8
XZP2 T1P BZP VSS residue_mim8
XZP3 T1P BZP VSS residue_mim8
XZP4 T1P BZP VSS residue_mim8
XZP5 T1P BZP VSS residue_mim8
XZN1 T1N BZN VSS residue_mim8
XZN2 T1N BZN VSS residue_mim8
XZN3 T1N BZN VSS residue_mim8
XZN4 T1N BZN VSS residue_mim8
XZN5 T1N BZN VSS residue_mim8
XZSPN BZP P1 V1P VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XZSPP BZP P1B V1P VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XZSNN BZN P1 V1N VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XZSNP BZN P1B V1N VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XZRPN BZP P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XZRPP BZP P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XZRNN BZN P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XZRNP BZN P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* C1 top plates: VCMI in P1E, summing node in P2E
XT1RP T1P P1E VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1RN T1N P1E VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1SP T1P P2E SUMN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1SN T1N P2E SUMP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Fine DAC, tops on the summing node in P1E, VCMI in P2
XTFSP TFP P1E SUMN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTFSN TFN P1E SUMP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTFRP TFP P2 VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTFRN TFN P2 VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

XF0 TFP TFN VDD VSS VREFP VREFN VCM P2 P2B FU0 FUB0 FD0 FDB0 residue_finebit
XF1 TFP TFN VDD VSS VREFP VREFN VCM P2 P2B FU1 FUB1 FD1 FDB1 residue_finebit
XF2 TFP TFN VDD VSS VREFP VREFN VCM P2 P2B FU2 FUB2 FD2 FDB2 residue_finebit
XF3 TFP TFN VDD VSS VREFP VREFN VCM P2 P2B FU3 FUB3 FD3 FDB3 residue_finebit
XF4 TFP TFN VDD VSS VREFP VREFN VCM P2 P2B FU4 FUB4 FD4 FDB4 residue_finebit
XF5 TFP TFN VDD VSS VREFP VREFN VCM P2 P2B FU5 FUB5 FD5 FDB5 residue_finebit
XF6 TFP TFN VDD VSS VREFP VREFN VCM P2 P2B FU6 FUB6 FD6 FDB6 residue_finebit
XF7 TFP TFN VDD VSS VREFP VREFN VCM P2 P2B FU7 FUB7 FD7 FDB7 residue_finebit
XF8 TFP TFN VDD VSS VREFP VREFN VCM P2 P2B FU8 FUB8 FD8 FDB8 residue_finebit
XF9 TFP TFN VDD VSS VREFP VREFN VCM P2 P2B FU9 FUB9 FD9 FDB9 residue_finebit
XF10 TFP TFN VDD VSS VREFP VREFN VCM P2 P2B FU10 FUB10 FD10 FDB10 residue_finebit
XF11 TFP TFN VDD VSS VREFP VREFN VCM P2 P2B FU11 FUB11 FD11 FDB11 residue_finebit
XF12 TFP TFN VDD VSS VREFP VREFN VCM P2 P2B FU12 FUB12 FD12 FDB12 residue_finebit
XF13 TFP TFN VDD VSS VREFP VREFN VCM P2 P2B FU13 FUB13 FD13 FDB13 residue_finebit
XF14 TFP TFN VDD VSS VREFP VREFN VCM P2 P2B FU14 FUB14 FD14 FDB14 residue_finebit

* P1 load on W, 0.85 pF a side, for OTA2's margin in P1, where its feedback
* factor is near 0.3. Every capacitor on the summing node is reset and carries
* OTA2's offset into Cf, so the margin is bought on the output, where it moves
* no charge into Cf. The bottom plates float in P2, so the transfer sees only
* their parasitics, and W carries no fixed load. The narrow ground switch is a
* series resistor whose zero lifts the margin at ss_cold.
XCWLP WP WLP sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XCWLN WN WLN sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XSWLP WLP P1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWLN WLN P1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback capacitors: 16 units a side
XCFP1 SUMN FBP VSS residue_mim8
XCFP2 SUMN FBP VSS residue_mim8
XCFN1 SUMP FBN VSS residue_mim8
XCFN2 SUMP FBN VSS residue_mim8

* Estimates scaled from the drawn OTA1's extraction, whose summing nodes carry
* about 230 fF and its C1 top plates 125 to 200 fF: the summing nodes with
* OTA2's input gates' wiring, C1's top-plate strap, and the fine DAC's tops.
* The coupling between the two summing nodes is folded into the grounded part.
CWSP SUMP VSS 230f
CWSN SUMN VSS 230f
CWTP T1P VSS 200f
CWTN T1N VSS 200f
CWFP TFP VSS 25f
CWFN TFN VSS 25f
* estimate: OTA2 output wiring, moved here from the OTA cell
CWWP WP VSS 20f
CWWN WN VSS 20f
* estimate: P1 load bottom plates, 8 % of 0.85 pF
CWLBP WLP VSS 68f
CWLBN WLN VSS 68f

XOTA VDD VSS SUMP SUMN WP WN VCM VCMI IREF P1 P1B P2 P2B CMO CMI ota2
.ends residue
