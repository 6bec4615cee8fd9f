* ==============================================================================
* bootstrap.spice   bootstrapped NMOS sampling switch
* ==============================================================================
.subckt bootstrap VDD VSS CLK CLKB IN OUT

* sampling switch
XMS   OUT  G    IN   VSS  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ Ron near 50 ohm at tt

* boost capacitor, about 0.4 pF against some 60 fF on G
XCB   TOP  BOT  sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* precharge while CLK is low
XMB0  BOT  CLKB VSS  VSS  sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ resets BOT within the gap
XMT   TOP  G    VDD  TOP  sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ well on TOP, the highest node

* gate discharge, cascoded so no device sees the boosted gate
XMG1  G    VDD  GX   VSS  sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ G off in about 50 ps
XMG2  GX   CLKB VSS  VSS  sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

* capacitor across gate and source while CLK is high
XMON  G    PG   TOP  TOP  sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMIN  BOT  G    IN   VSS  sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ lifts BOT to IN in tens of ps

* PG follows BOT while on, so the PMOS keeps VDD across its oxide
XMPG  PG   CLK  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ keeps XMON off
XMK   PG   CLK  BOT  VSS  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ start-up pull, BOT is still at VSS
XMH   PG   G    BOT  VSS  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ holds PG once IN is above VDD-Vt

.ends bootstrap
