Amants integrator settling of a full-scale step
* ------------------------------------------------------------------------------
* Integrator with its real clock generator and loads (residue, flash). Cs takes
* +0.8 V in P1 and the DAC subtracts -VREF in P2, so V1 steps from -0.4 V to
* +0.4 V. The same run with a 0.5 us P2 is the settled reference. V1 is read
* as P2E starts to fall, before the switch edge disturbs it. The extracted
* integrator's V1 moved by at most 3e-6 of the step from 0.5 us to 2 us into P2
* at tt, ss_cold and ff_cold.
* ------------------------------------------------------------------------------
.include cells/residue.spice
.include cells/flash.spice
.include cells/clockgen.spice

VVDD vdd_source 0 {vdd}
RVDD vdd_source vdd 0.5
VVREFP vrefp_source 0 1.3
RVREFP vrefp_source vrefp 5
VVREFN vrefn_source 0 0.5
RVREFN vrefn_source vrefn 5
VVCM vcm_source 0 0.9
RVCM vcm_source vcm 5
VVCMI vcmi_source 0 0.6
RVCMI vcmi_source vcmi 5
IBIAS 0 ibias 20u
RBIAS ibias 0 10meg

* full-scale input through the source impedance
VINP inp_source 0 1.3
VINN inn_source 0 0.5
RINP inp_source inp 50
RINN inn_source inn 50

* first P2 lasts 23.5 ns, or 0.5 us for the reference
VCLK clk_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
RCLK clk_source clk 50

XBIAS vdd 0 ibias io1 io2 vbn bias
XCLK vdd 0 clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb sa sb clockgen

* DAC held at -1 in every P2
XINT vdd 0 inp inn vrefp vrefn vcm vcmi io1
+ p1 p1b p1e p1eb p2 p2b p2e p2eb 0 vdd 0 vdd p2 p2b
+ v1p v1n v1p v1n cm1 cm1 integrator

* next stages as loads, their DACs idle
XRES vdd 0 v1p v1n vrefp vrefn vcm vcmi io2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb 0 vdd 0 vdd 0 vdd
+ 0 0 0 vdd vdd vdd 0 0 0 vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wp wn wp wn cm2 cm2 residue
XFLASH vdd 0 vrefp vrefn vcm vbn v1p v1n wp wn
+ p1 p1b p1e p1eb p2 p2b p2e p2eb sa sb
+ 0 vdd p1 p1b 0 vdd h hb l lb
+ c0 c1 c2 c0b c1b c2b
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14
+ flash

* settled state; the CMFB controls start at OTA1's bias reference and at
* OTA2's refresh level
.param cm_start = 0.75
.param cm2_start = 0.75
.ic v(v1p)=0.7 v(v1n)=1.1 v(wp)=0.9 v(wn)=0.9
+ v(xint.sump)=0.6 v(xint.sumn)=0.6 v(xres.sump)=0.6 v(xres.sumn)=0.6
+ v(cm1)={cm_start} v(cm2)={cm2_start}

* KLU roughly halves the transient time of this netlist
.option klu

.control
set num_threads=1
op
let reference = v(io1)
alterparam cm_start = $&reference
let reference2 = v(xres.xota.vcmr)
alterparam cm2_start = $&reference2
reset
save v(v1p) v(v1n) v(p2e) v(vdd_source)
tran 0.05n 60n 0 0.2n
let edge = 0.9 * v(vdd_source)[0]
meas tran tend when v(p2e)=$&edge fall=1 td=5n
let v1 = v(v1p) - v(v1n)
meas tran vstart find v1 at=20n
meas tran vfast find v1 at=tend
set vstart = $&vstart
set vfast = $&vfast
* The reference P2 is set on the clock source itself, because a reset
* would parse the whole netlist again
let period = 24.9e-9 + 0.5e-6 + 200e-12
let high = v(vdd_source)[0]
alter @vclk[pulse] = [ 0 $&high 0 100p 100p 24.9n $&period ]
tran 0.05n 0.54u 0 2n
let edge = 0.9 * v(vdd_source)[0]
meas tran tlong when v(p2e)=$&edge fall=1 td=5n
let v1 = v(v1p) - v(v1n)
meas tran vslow find v1 at=tlong
let error = 100 * abs($vfast - vslow) / abs(vslow - $vstart)
echo "error_pct = $&error"
echo "step_v = $&vslow"
.endc
.end
