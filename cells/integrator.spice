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
* estimate: met3 bottom plate to substrate, 5 % of 500 fF
CBOT BOT VSS 25f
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
* 8 um keeps the switch pole near 1.5 GHz against the 90 MHz loop crossover
XTSP TSP P2E SUMN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTSN TSN P2E SUMP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Three-level DAC in P2, P side. The VCM pair is low-Vt: at ss, -40 C and
* 1.62 V a regular-Vt pair passing 0.9 V is nearly off.
XDPU BSP YPB VREFP VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDPZN BSP YZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDPZP BSP YZB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDPD BSP YN VREFN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* three-level DAC in P2, N side takes the opposite reference
XDNU BSN YNB VREFP VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDNZN BSN YZ VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDNZP BSN YZB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDND BSN YP VREFN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* integrating capacitors, top plate on the summing node
XCIP1 SUMN FBP VSS integrator_mim5
XCIP2 SUMN FBP VSS integrator_mim5
XCIP3 SUMN FBP VSS integrator_mim5
XCIP4 SUMN FBP VSS integrator_mim5
XCIN1 SUMP FBN VSS integrator_mim5
XCIN2 SUMP FBN VSS integrator_mim5
XCIN3 SUMP FBN VSS integrator_mim5
XCIN4 SUMP FBN VSS integrator_mim5

* estimate: summing-node wiring
CWSP SUMP VSS 20f
CWSN SUMN VSS 20f

* output load for phase margin in P1, where C1 sits behind its switches and
* the loop crossed near 600 MHz with 41 degrees; 1 pF a side
XCLP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

XOTA VDD VSS SUMP SUMN OUTP OUTN VCM IREF P1 P1B P2 P2B CMO CMI ota
.ends integrator
