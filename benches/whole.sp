Amants whole modulator converting a -6 dBFS sine
* ------------------------------------------------------------------------------
* Assemblies; signoff supplies the leaf cells, the drawn integrator's extraction
* and the kit's standard cells
* ------------------------------------------------------------------------------
.include cells/residue.spice
.include cells/flash.spice
.include cells/clockgen.spice
.include cells/daclogic.spice
.include cells/amants.spice

* ------------------------------------------------------------------------------
* Supply, references and bias through their source impedances
* ------------------------------------------------------------------------------
VVDD   vdd_source   0 {vdd}
RVDD   vdd_source   vdd 0.5
VVREFP vrefp_source 0 1.3
RVREFP vrefp_source vrefp 5
VVREFN vrefn_source 0 0.5
RVREFN vrefn_source vrefn 5
VVCM   vcm_source   0 0.9
RVCM   vcm_source   vcm 5
VVCMI  vcmi_source  0 0.6
RVCMI  vcmi_source  vcmi 5
* references decoupled on the board
CREFP vrefp_source 0 1n
CREFN vrefn_source 0 1n
IBIAS 0 ibias 20u
RBIAS ibias 0 10meg

* ------------------------------------------------------------------------------
* -6 dBFS sine, 5 cycles in 128 samples, and the 20 MHz clock
* ------------------------------------------------------------------------------
* The SNDR of 128 samples depends on where the record starts on the sine. The
* phase puts the sine at 269.6 degrees at the record's first capture, 4 periods
* in, as in the runs with a 16-period warm-up.
VINP inp_source 0 sin(0.9  0.2 781.25k 0 0 212.8125)
VINN inn_source 0 sin(0.9 -0.2 781.25k 0 0 212.8125)
RINP inp_source inp 50
RINN inn_source inn 50
VCLK clk_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
RCLK clk_source clk 50

XDUT vdd 0 inp inn vrefp vrefn vcm vcmi ibias clk y1d1 y1d0 c2 c1 c0
+ f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ p1d amants

* recombination inputs
CLy1d1 y1d1 0 5f
CLy1d0 y1d0 0 5f
CLc2 c2 0 5f
CLc1 c1 0 5f
CLc0 c0 0 5f
CLf0 f0 0 5f
CLf1 f1 0 5f
CLf2 f2 0 5f
CLf3 f3 0 5f
CLf4 f4 0 5f
CLf5 f5 0 5f
CLf6 f6 0 5f
CLf7 f7 0 5f
CLf8 f8 0 5f
CLf9 f9 0 5f
CLf10 f10 0 5f
CLf11 f11 0 5f
CLf12 f12 0 5f
CLf13 f13 0 5f
CLf14 f14 0 5f
CLp1d p1d 0 5f

* Settled state. Each CMFB control holds its level on capacitors, so the
* operating point leaves it undefined; it starts where the loop rests with
* the outputs at VCM: OTA1's at its bias reference, OTA2's at its refresh
* level.
.param cm_start = 0.75
.param cm2_start = 0.75
.ic v(xdut.v1p)=0.9 v(xdut.v1n)=0.9 v(xdut.wp)=0.9 v(xdut.wn)=0.9
+ v(xdut.xint.sump)=0.6 v(xdut.xint.sumn)=0.6 v(xdut.xres.sump)=0.6 v(xdut.xres.sumn)=0.6
+ v(xdut.cm1)={cm_start} v(xdut.cm2)={cm2_start}

* Every latch starts decided, at Y1 0, C 2 and F 8. The operating point leaves
* them metastable, and the transient would resolve them differently with each
* step setting. The coarse latches are set on their StrongARM outputs, whose
* strobe is high at the start.
.ic v(xdut.h)=0 v(xdut.hb)={vdd} v(xdut.l)={vdd} v(xdut.lb)=0
+ v(f0)={vdd} v(xdut.fb0)=0 v(f1)={vdd} v(xdut.fb1)=0 v(f2)={vdd} v(xdut.fb2)=0 v(f3)={vdd} v(xdut.fb3)=0
+ v(f4)={vdd} v(xdut.fb4)=0 v(f5)={vdd} v(xdut.fb5)=0 v(f6)={vdd} v(xdut.fb6)=0 v(f7)={vdd} v(xdut.fb7)=0
+ v(f8)=0 v(xdut.fb8)={vdd} v(f9)=0 v(xdut.fb9)={vdd} v(f10)=0 v(xdut.fb10)={vdd} v(f11)=0 v(xdut.fb11)={vdd}
+ v(f12)=0 v(xdut.fb12)={vdd} v(f13)=0 v(xdut.fb13)={vdd} v(f14)=0 v(xdut.fb14)={vdd}
+ v(xdut.xflash.xc0.la)=0      v(xdut.xflash.xc0.lb)={vdd}
+ v(xdut.xflash.xc1.la)=0      v(xdut.xflash.xc1.lb)={vdd}
+ v(xdut.xflash.xc2.la)={vdd}  v(xdut.xflash.xc2.lb)=0

* KLU roughly halves the transient time of this netlist. Gear integration
* with a 0.25 ns step limit: trapezoidal steps of 0.2 ns or more, and Gear
* steps of 0.5 ns at ff_cold, left StrongARMs deciding wrongly. Device bypass
* is left off because it gave a false operating point, VDD at 1.47 V.
.option klu method=gear

.control
set num_threads=1
set filetype=binary
op
let reference = v(xdut.io1)
alterparam cm_start = $&reference
let reference2 = v(xdut.xres.xota.vcmr)
alterparam cm2_start = $&reference2
reset
save v(vdd) v(vdd_source) v(vrefp_source) v(vrefn_source) v(vcm_source) v(vcmi_source)
save i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) i(vvcmi)
save v(p1d) v(xdut.p1e) v(y1d1) v(y1d0) v(c0) v(c1) v(c2) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14)
save v(xdut.v1p) v(xdut.v1n) v(xdut.wp) v(xdut.wn) v(inp) v(inn)
* 4 warm-up periods and the 129 captures of the record. From the latched start
* the supply power settles within the first period.
tran 0.1n 6.65u 0 0.25n
write whole.raw
.endc
.end
