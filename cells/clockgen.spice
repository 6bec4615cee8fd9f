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

* gap timed from the loaded P2B, so P1 waits for the real P2 fall
Xg1_1 P2B            VSS VSS VDD VDD g1_1    sky130_fd_sc_hd__dlygate4sd3_1
Xg1_2 g1_1           VSS VSS VDD VDD g1_2    sky130_fd_sc_hd__dlygate4sd3_1
Xg1_3 g1_2           VSS VSS VDD VDD g1_3    sky130_fd_sc_hd__dlygate4sd3_1
Xe1   clk_p g1_3     VSS VSS VDD VDD p1e_n   sky130_fd_sc_hd__nand2_1

* P1 is P1E with its fall 0.5 ns late
Xl1_1 p1e_n          VSS VSS VDD VDD l1_1    sky130_fd_sc_hd__dlygate4sd3_1
Xm1_1 l1_1           VSS VSS VDD VDD m1_1    sky130_fd_sc_hd__dlygate4sd1_1
Xp1   p1e_n m1_1     VSS VSS VDD VDD p1_p    sky130_fd_sc_hd__nand2_1
Xp1n  p1_p           VSS VSS VDD VDD p1_n    sky130_fd_sc_hd__inv_1
Xp1e  p1e_n          VSS VSS VDD VDD p1e_p   sky130_fd_sc_hd__inv_1
Xp1en p1e_p          VSS VSS VDD VDD p1e_m   sky130_fd_sc_hd__inv_1

* RC delays for P1D (2 ns) and SB (10 ns): one slow ramp each keeps the
* transient cheaper than a chain of 30 delay cells. P2 empties both capacitors.
XRD1  p1_p rcd1      VSS sky130_fd_pr__res_high_po_0p35 l=29
XCD1  rcd1 VSS       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XND1  rcd1 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS1  p1_p rcs1      VSS sky130_fd_pr__res_high_po_0p35 l=145
XCS1  rcs1 VSS       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XNS1  rcs1 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Three inverters square each ramp. With one, SB rose over 1.5 ns and the
* coarse StrongARMs regenerated too slowly to decide reliably.
Xrd1  rcd1           VSS VSS VDD VDD rcd1_a  sky130_fd_sc_hd__inv_1
Xrd2  rcd1_a         VSS VSS VDD VDD rcd1_b  sky130_fd_sc_hd__inv_1
Xrd3  rcd1_b         VSS VSS VDD VDD rcd1_n  sky130_fd_sc_hd__inv_1
Xrs1  rcs1           VSS VSS VDD VDD rcs1_a  sky130_fd_sc_hd__inv_1
Xrs2  rcs1_a         VSS VSS VDD VDD rcs1_b  sky130_fd_sc_hd__inv_1
Xrs3  rcs1_b         VSS VSS VDD VDD rcs1_n  sky130_fd_sc_hd__inv_1

* P1D rises late and falls with P1; SB rises mid-P1, falls at the next P1 rise
Xp1d  p1_n rcd1_n    VSS VSS VDD VDD p1d_p   sky130_fd_sc_hd__nor2_1
Xp1dn p1d_p          VSS VSS VDD VDD p1d_n   sky130_fd_sc_hd__inv_1
Xsb   p1_p rcs1_n    VSS VSS VDD VDD sb_p    sky130_fd_sc_hd__nand2_1
Xsbn  sb_p           VSS VSS VDD VDD sb_n    sky130_fd_sc_hd__inv_1

* drivers, about 0.2 pF each
Xo1   p1_n           VSS VSS VDD VDD P1      sky130_fd_sc_hd__inv_4
Xo1b  p1_p           VSS VSS VDD VDD P1B     sky130_fd_sc_hd__inv_4
Xo1e  p1e_m          VSS VSS VDD VDD P1E     sky130_fd_sc_hd__inv_4
Xo1eb p1e_p          VSS VSS VDD VDD P1EB    sky130_fd_sc_hd__inv_4
Xo1d  p1d_n          VSS VSS VDD VDD P1D     sky130_fd_sc_hd__inv_4
Xo1db p1d_p          VSS VSS VDD VDD P1DB    sky130_fd_sc_hd__inv_2
Xosb  sb_n           VSS VSS VDD VDD SB      sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* Phase 2
* ------------------------------------------------------------------------------

* gap timed from the loaded P1B
Xg2_1 P1B            VSS VSS VDD VDD g2_1    sky130_fd_sc_hd__dlygate4sd3_1
Xg2_2 g2_1           VSS VSS VDD VDD g2_2    sky130_fd_sc_hd__dlygate4sd3_1
Xg2_3 g2_2           VSS VSS VDD VDD g2_3    sky130_fd_sc_hd__dlygate4sd3_1
Xe2   clk_n g2_3     VSS VSS VDD VDD p2e_n   sky130_fd_sc_hd__nand2_1

* P2 is P2E with its fall 0.5 ns late
Xl2_1 p2e_n          VSS VSS VDD VDD l2_1    sky130_fd_sc_hd__dlygate4sd3_1
Xm2_1 l2_1           VSS VSS VDD VDD m2_1    sky130_fd_sc_hd__dlygate4sd1_1
Xp2   p2e_n m2_1     VSS VSS VDD VDD p2_p    sky130_fd_sc_hd__nand2_1
Xp2n  p2_p           VSS VSS VDD VDD p2_n    sky130_fd_sc_hd__inv_1
Xp2e  p2e_n          VSS VSS VDD VDD p2e_p   sky130_fd_sc_hd__inv_1
Xp2en p2e_p          VSS VSS VDD VDD p2e_m   sky130_fd_sc_hd__inv_1

* drivers
Xo2   p2_n           VSS VSS VDD VDD P2      sky130_fd_sc_hd__inv_4
Xo2b  p2_p           VSS VSS VDD VDD P2B     sky130_fd_sc_hd__inv_4
Xo2e  p2e_m          VSS VSS VDD VDD P2E     sky130_fd_sc_hd__inv_4
Xo2eb p2e_p          VSS VSS VDD VDD P2EB    sky130_fd_sc_hd__inv_4

* SA for 17 strobes, from the loaded P2B so it rises after P2 falls
Xsa   P2B            VSS VSS VDD VDD SA      sky130_fd_sc_hd__clkbuf_4
.ends clockgen
