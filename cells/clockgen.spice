* ==============================================================================
* clockgen.spice   non-overlapping phases and comparator strobes
* ==============================================================================

.subckt clockgen VDD VSS CLK P1 P1B P1E P1EB P1D P1DB P2 P2B P2E P2EB SA SB

* clock input
Xck1  CLK            VSS VSS VDD VDD clk_n   sky130_fd_sc_hd__inv_2
Xck2  clk_n          VSS VSS VDD VDD clk_p   sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Phase 1
* ------------------------------------------------------------------------------

* Gap and lead delays are single RC ramps squared by one inverter, not
* chains of delay cells. Each delay cell switches four nodes at its own
* instant, and the long runs paid for every one of them at each clock edge.

* gap timed from the loaded P2, so P1 waits for the real P2 fall
XRG1  P2 g1          VSS sky130_fd_pr__res_high_po_0p35 l=18
XCG1  g1 VSS         sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xg1   g1             VSS VSS VDD VDD g1_n    sky130_fd_sc_hd__inv_1
Xe1   clk_p g1_n     VSS VSS VDD VDD p1e_n   sky130_fd_sc_hd__nand2_1

* P1 is P1E with its fall 0.5 ns late. The ramp has an inverter of its own,
* because on P1E's pre-driver it put P1E 0.3 ns behind P1.
Xl1d  p1e_n          VSS VSS VDD VDD l1_d    sky130_fd_sc_hd__inv_1
XRL1  l1_d l1        VSS sky130_fd_pr__res_high_po_0p35 l=4
XCL1  l1 VSS         sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xl1   l1             VSS VSS VDD VDD l1_n    sky130_fd_sc_hd__inv_1
Xp1   p1e_n l1_n     VSS VSS VDD VDD p1_p    sky130_fd_sc_hd__nand2_1
Xp1n  p1_p           VSS VSS VDD VDD p1_n    sky130_fd_sc_hd__inv_1
Xp1e  p1e_n          VSS VSS VDD VDD p1e_p   sky130_fd_sc_hd__inv_1
Xp1en p1e_p          VSS VSS VDD VDD p1e_m   sky130_fd_sc_hd__inv_1

* RC delays for P1D (2 ns) and SB (10 ns), emptied in P2
XRD1  p1_p rcd1      VSS sky130_fd_pr__res_high_po_0p35 l=29
XCD1  rcd1 VSS       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XND1  rcd1 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS1  p1_p rcs1      VSS sky130_fd_pr__res_high_po_0p35 l=145
XCS1  rcs1 VSS       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XNS1  rcs1 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Two inverters square each ramp ahead of its gate. With one, SB rose over
* 1.5 ns and the coarse StrongARMs regenerated too slowly to decide reliably.
Xrd1  rcd1           VSS VSS VDD VDD rcd1_a  sky130_fd_sc_hd__inv_1
Xrd2  rcd1_a         VSS VSS VDD VDD rcd1_b  sky130_fd_sc_hd__inv_1
Xrs1  rcs1           VSS VSS VDD VDD rcs1_a  sky130_fd_sc_hd__inv_1
Xrs2  rcs1_a         VSS VSS VDD VDD rcs1_b  sky130_fd_sc_hd__inv_1

* P1D rises late and falls with P1; SB rises mid-P1, falls at the next P1 rise
Xp1d  p1_p rcd1_b    VSS VSS VDD VDD p1d_n   sky130_fd_sc_hd__nand2_1
Xsb   p1_n rcs1_b    VSS VSS VDD VDD sb_n    sky130_fd_sc_hd__nor2_1
Xp1db P1D            VSS VSS VDD VDD P1DB    sky130_fd_sc_hd__inv_1

* Drivers, about 0.2 pF each. Each is the kit's inv_4 written out with its
* four fingers as one instance of m = 4, because the long runs load every
* instance. A single 4 um device falls in another model bin and rose 45 %
* slower.
XN1     P1     p1_n   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP1     P1     p1_n   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1B    P1B    p1_p   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP1B    P1B    p1_p   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1E    P1E    p1e_m  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP1E    P1E    p1e_m  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1EB   P1EB   p1e_p  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP1EB   P1EB   p1e_p  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1D    P1D    p1d_n  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP1D    P1D    p1d_n  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSB    SB     sb_n   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPSB    SB     sb_n   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Phase 2
* ------------------------------------------------------------------------------

* gap timed from the loaded P1
XRG2  P1 g2          VSS sky130_fd_pr__res_high_po_0p35 l=18
XCG2  g2 VSS         sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xg2   g2             VSS VSS VDD VDD g2_n    sky130_fd_sc_hd__inv_1
Xe2   clk_n g2_n     VSS VSS VDD VDD p2e_n   sky130_fd_sc_hd__nand2_1

* P2 is P2E with its fall 0.5 ns late
Xl2d  p2e_n          VSS VSS VDD VDD l2_d    sky130_fd_sc_hd__inv_1
XRL2  l2_d l2        VSS sky130_fd_pr__res_high_po_0p35 l=4
XCL2  l2 VSS         sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xl2   l2             VSS VSS VDD VDD l2_n    sky130_fd_sc_hd__inv_1
Xp2   p2e_n l2_n     VSS VSS VDD VDD p2_p    sky130_fd_sc_hd__nand2_1
Xp2n  p2_p           VSS VSS VDD VDD p2_n    sky130_fd_sc_hd__inv_1
Xp2e  p2e_n          VSS VSS VDD VDD p2e_p   sky130_fd_sc_hd__inv_1
Xp2en p2e_p          VSS VSS VDD VDD p2e_m   sky130_fd_sc_hd__inv_1

* drivers
XN2     P2     p2_n   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP2     P2     p2_n   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2B    P2B    p2_p   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP2B    P2B    p2_p   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2E    P2E    p2e_m  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP2E    P2E    p2e_m  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2EB   P2EB   p2e_p  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP2EB   P2EB   p2e_p  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SA for 17 strobes, inverted from the loaded P2 so it rises after P2 falls
XNSA    SA     P2     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XPSA    SA     P2     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clockgen
