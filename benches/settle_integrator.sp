Amants drawn integrator settling of a full-scale step
* ------------------------------------------------------------------------------
* The integrator comes from its extracted layout; the blocks not yet drawn are
* included here. Real clock generator, DAC logic and loads (residue, flash).
* Cs takes +0.8 V in P1, and in P2 the DAC logic applies Y1 = -1 (V1 steps
* from -0.4 V to +0.4 V) or Y1 = 0 (from -0.4 V to 0 V), as Q1's held code
* gives it. Each step is also run with a 0.5 us P2 as its settled reference.
* V1 is read as P2E starts to fall, before the switch edge disturbs it, and
* the figure is the worse of the two steps.
* ------------------------------------------------------------------------------
.include cells/ota2.spice
.include cells/residue.spice
.include cells/flash.spice
.include cells/clockgen.spice
.include cells/daclogic.spice
.include cells/comparator.spice
.include cells/ladder.spice
.include cells/bias.spice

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

* Q1's code held at the DAC logic's inputs, Y1 = -1 to start
VQH qh_source 0 0
VQHB qhb_source 0 {vdd}
VQL ql_source 0 0
VQLB qlb_source 0 {vdd}
RQH qh_source qh 100
RQHB qhb_source qhb 100
RQL ql_source ql 100
RQLB qlb_source qlb 100

XBIAS vdd 0 ibias io1 io2 vbn bias
XCLK vdd 0 clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb sa sb clockgen

XINT vdd 0 inp inn vrefp vrefn vcm vcmi io1
+ p1 p1b p1e p1eb p2 p2b p2e p2eb yp ypb yz yzb yn ynb
+ v1p v1n v1p v1n cm1 cm1 integrator

* next stages as loads, wired to the DAC logic as in the modulator
XRES vdd 0 v1p v1n vrefp vrefn vcm vcmi io2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb yp ypb yz yzb yn ynb
+ cu0 cu1 cu2 cub0 cub1 cub2 cd0 cd1 cd2 cdb0 cdb1 cdb2
+ fu0 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14
+ fub0 fub1 fub2 fub3 fub4 fub5 fub6 fub7 fub8 fub9 fub10 fub11 fub12 fub13 fub14
+ fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 fd8 fd9 fd10 fd11 fd12 fd13 fd14
+ fdb0 fdb1 fdb2 fdb3 fdb4 fdb5 fdb6 fdb7 fdb8 fdb9 fdb10 fdb11 fdb12 fdb13 fdb14
+ wp wn wp wn cm2 cm2 residue
XFLASH vdd 0 vrefp vrefn vcm vbn v1p v1n wp wn
+ p1 p1b p1e p1eb p2 p2b p2e p2eb sa sb
+ selp selpb selz selzb seln selnb h hb l lb
+ c0 c1 c2 c0b c1b c2b
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14
+ flash
XLOGIC vdd 0 p1 p1d p2 qh qhb ql qlb c0 c1 c2 c0b c1b c2b
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14
+ yp ypb yz yzb yn ynb selp selpb selz selzb seln selnb
+ cu0 cu1 cu2 cub0 cub1 cub2 cd0 cd1 cd2 cdb0 cdb1 cdb2
+ fu0 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14
+ fub0 fub1 fub2 fub3 fub4 fub5 fub6 fub7 fub8 fub9 fub10 fub11 fub12 fub13 fub14
+ fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 fd8 fd9 fd10 fd11 fd12 fd13 fd14
+ fdb0 fdb1 fdb2 fdb3 fdb4 fdb5 fdb6 fdb7 fdb8 fdb9 fdb10 fdb11 fdb12 fdb13 fdb14
+ y1d1 y1d0 daclogic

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
let high = v(vdd_source)
set high = $&high
let edge = 0.9 * high
set edge = $&edge
let period = 24.9e-9 + 0.5e-6 + 200e-12
set period = $&period
reset
save v(v1p) v(v1n) v(p2e)

* The reference P2 is set on the clock source itself, because a reset
* would parse the whole netlist again
foreach step 1 0
  if $step = 0
    alter @vql[dc] = $high
    alter @vqlb[dc] = 0
  end

  alter @vclk[pulse] = [ 0 $high 0 100p 100p 24.9n 50n ]
  tran 0.05n 60n 0 0.2n
  meas tran tend when v(p2e)=$edge fall=1 td=5n
  let v1 = v(v1p) - v(v1n)
  meas tran vstart find v1 at=20n
  meas tran vfast find v1 at=tend
  set vstart = $&vstart
  set vfast = $&vfast

  alter @vclk[pulse] = [ 0 $high 0 100p 100p 24.9n $period ]
  tran 0.05n 0.54u 0 2n
  meas tran tlong when v(p2e)=$edge fall=1 td=5n
  let v1 = v(v1p) - v(v1n)
  meas tran vslow find v1 at=tlong
  let error = 100 * abs($vfast - vslow) / abs(vslow - $vstart)
  set error_$step = $&error
  let size = vslow - $vstart
  set step_$step = $&size
end

let minus = $error_1
let zero = $error_0
let error = minus * (minus ge zero) + zero * (zero gt minus)
echo "error_minus_pct = $error_1"
echo "error_zero_pct = $error_0"
echo "error_pct = $&error"
echo "step_minus_v = $step_1"
echo "step_zero_v = $step_0"
.endc
.end
