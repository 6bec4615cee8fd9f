Amants start-up of both OTAs from a supply ramp
* ------------------------------------------------------------------------------
* Bias, clock generator, integrator and residue from a 1 us ramp of the supply
* and references. Both DACs idle at zero, so only the common modes move.
* ------------------------------------------------------------------------------
.include cells/residue.spice
.include cells/clockgen.spice

VVDD vdd_source 0 pwl(0 0 1u {vdd})
RVDD vdd_source vdd 0.5
VVREFP vrefp_source 0 pwl(0 0 1u 1.3)
RVREFP vrefp_source vrefp 5
VVREFN vrefn_source 0 pwl(0 0 1u 0.5)
RVREFN vrefn_source vrefn 5
VVCM vcm_source 0 pwl(0 0 1u 0.9)
RVCM vcm_source vcm 5
VVCMI vcmi_source 0 pwl(0 0 1u 0.6)
RVCMI vcmi_source vcmi 5
IBIAS 0 ibias pwl(0 0 1u 20u)
RBIAS ibias 0 10meg

* zero input, clock running from the start
VINP inp_source 0 pwl(0 0 1u 0.9)
VINN inn_source 0 pwl(0 0 1u 0.9)
RINP inp_source inp 50
RINN inn_source inn 50
VCLK clk_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
RCLK clk_source clk 50

XBIAS vdd 0 ibias io1 io2 vbn bias
XCLK vdd 0 clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb sa sb clockgen
XINT vdd 0 inp inn vrefp vrefn vcm vcmi io1
+ p1 p1b p1e p1eb p2 p2b p2e p2eb 0 vdd p2 p2b 0 vdd
+ v1p v1n v1p v1n cm1 cm1 integrator

* coarse segments 0 and 1 cancel, segment 2 and the fine DAC stay open
XRES vdd 0 v1p v1n vrefp vrefn vcm vcmi io2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb 0 vdd p2 p2b 0 vdd
+ p2 0 0 p2b vdd vdd 0 p2 0 vdd p2b vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wp wn wp wn cm2 cm2 residue

* estimate: comparator input capacitors on V1 and W
CLV1P v1p 0 60f
CLV1N v1n 0 60f
CLWP wp 0 200f
CLWN wn 0 200f

* KLU roughly halves the transient time of this netlist
.option klu

.control
set num_threads=1
save v(v1p) v(v1n) v(wp) v(wn) v(vcm_source)
tran 0.2n 4u 0 2n
let cm1 = abs(0.5 * (v(v1p) + v(v1n)) - 0.9)
let cm2 = abs(0.5 * (v(wp) + v(wn)) - 0.9)
let worst = cm1 * (cm1 ge cm2) + cm2 * (cm2 gt cm1)
meas tran last_out when worst=0.02 fall=last
meas tran final find worst at=4u
let settle = 1e6 * last_out
let final_mv = 1e3 * final
echo "settle_us = $&settle"
echo "final_cm_error_mv = $&final_mv"
.endc
.end
