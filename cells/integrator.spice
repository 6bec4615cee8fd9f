* ==============================================================================
* integrator.spice   stage-1 switched-capacitor integrator
* ==============================================================================

* ------------------------------------------------------------------------------
* Five 100 fF units, each its own instance for mismatch
* ------------------------------------------------------------------------------
.subckt integrator_mim5 TOP BOT VSS
XU1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XU2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XU3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XU4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XU5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends integrator_mim5

* ------------------------------------------------------------------------------
* Integrator: Cs = 10 units, Ci = 20 units a side
* ------------------------------------------------------------------------------
.subckt integrator VDD VSS INP INN VREFP VREFN VCM VCMI IREF
+ P1 P1B P1E P1EB P2 P2B P2E P2EB YP YPB YZ YZB YN YNB
+ OUTP OUTN FBP FBN CMO CMI

* input sampling, bottom plate
XBSP VDD VSS P1 P1B INP BSP bootstrap
XBSN VDD VSS P1 P1B INN BSN bootstrap

* sampling capacitors, top plate first
XCSP1 TSP BSP VSS integrator_mim5
XCSP2 TSP BSP VSS integrator_mim5
XCSN1 TSN BSN VSS integrator_mim5
XCSN2 TSN BSN VSS integrator_mim5

* top plates: VCMI in P1E, summing node in P2E
XTRP TSP P1E VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTRN TSN P1E VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cs reaches the summing node through this switch and a DAC switch in P2. At
* ss_cold the first cut's 8 um and 5 um pair left a 3 ns tail in the settling,
* so both are three times wider.
XTSP TSP P2E SUMN VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XTSN TSN P2E SUMP VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Three-level DAC in P2, P side. The VCM pair is low-Vt: at ss, -40 C and
* 1.62 V a regular-Vt pair passing 0.9 V is nearly off, and the low-Vt NMOS
* still passes little, so the PMOS carries it and is twice the width of the
* VREFP switch.
XDPU BSP YPB VREFP VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XDPZN BSP YZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XDPZP BSP YZB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
XDPD BSP YN VREFN VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* three-level DAC in P2, N side takes the opposite reference
XDNU BSN YNB VREFP VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XDNZN BSN YZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XDNZP BSN YZB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
XDND BSN YP VREFN VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* integrating capacitors, top plate on the summing node
XCIP1 SUMN FBP VSS integrator_mim5
XCIP2 SUMN FBP VSS integrator_mim5
XCIP3 SUMN FBP VSS integrator_mim5
XCIP4 SUMN FBP VSS integrator_mim5
XCIN1 SUMP FBN VSS integrator_mim5
XCIN2 SUMP FBN VSS integrator_mim5
XCIN3 SUMP FBN VSS integrator_mim5
XCIN4 SUMP FBN VSS integrator_mim5


* Output load, 1.5 pF a side. It sets the noise bandwidth of OTA1, which the
* noise row needs at ff_cold, and the phase margin in P1 at ss_cold.
XCLP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCLN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27

XOTA VDD VSS SUMP SUMN OUTP OUTN VCM IREF P1 P1B P2 P2B CMO CMI ota1
.ends integrator
