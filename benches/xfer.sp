Amants stage-2 transfer at the largest coarse residue
* ------------------------------------------------------------------------------
* Residue integrator with its real clock generator and flash. V1 comes from a
* source, Y1 = +1 and C = 3 are gated by P2, and seven of the fifteen fine bits
* are up (F = 7, f = -0.05 V) in every P1D. The first two transfers hold W
* near its start, because V1 = 0.54375 V gives a step of -0.05 V that the fine
* DAC returns. The third takes V1 = 0.6 V, the top of the V1 range, where the
* coarse residue is largest, for a step of +0.4 V. Its ideal end is
*   W_ref = W_prev + 8*V1 - VREF*(4*Y1 + 0.5*(2C - 3) + (2F - 15)/16)
* with W_prev read at the end of the second transfer, V1 as C1 holds it at the
* P1E fall and VREF as the DAC sees it at the end, so the drop of the ladder
* current in the reference sources is not counted. The error is given in % of
* the ideal change W_ref - W_prev. W is read as P2E starts to fall.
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

* V1 of the holding transfers and of the measured one
.param v1hold = 0.54375
.param v1step = 0.6

VCLK clk_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
RCLK clk_source clk 50
XBIAS vdd 0 ibias io1 io2 vbn bias
XCLK vdd 0 clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb sa sb clockgen

* V1 from OTA1: changes in the middle of the second P2, when C1 is off V1
VV1P v1p_source 0 pwl(0 {0.9 + v1hold / 2} 87n {0.9 + v1hold / 2} 88n {0.9 + v1step / 2})
VV1N v1n_source 0 pwl(0 {0.9 - v1hold / 2} 87n {0.9 - v1hold / 2} 88n {0.9 - v1step / 2})
RV1P v1p_source v1p 50
RV1N v1n_source v1n 50

* Y1 = +1 and C = 3 in P2, fine bits 0 to 6 up and 7 to 14 down in P1D
XRES vdd 0 v1p v1n vrefp vrefn vcm vcmi io2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb p2 p2b 0 vdd 0 vdd
+ p2 p2 p2 p2b p2b p2b 0 0 0 vdd vdd vdd
+ p1d p1d p1d p1d p1d p1d p1d 0 0 0 0 0 0 0 0
+ p1db p1db p1db p1db p1db p1db p1db vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 p1d p1d p1d p1d p1d p1d p1d p1d
+ vdd vdd vdd vdd vdd vdd vdd p1db p1db p1db p1db p1db p1db p1db p1db
+ wp wn wp wn cm2 cm2 residue
XFLASH vdd 0 vrefp vrefn vcm vbn v1p v1n wp wn
+ p1 p1b p1e p1eb p2 p2b p2e p2eb sa sb
+ 0 vdd p1 p1b 0 vdd h hb l lb
+ c0 c1 c2 c0b c1b c2b
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14
+ flash

* W at zero; the CMFB control starts at OTA2's refresh level
.param cm_start = 0.75
.ic v(wp)=0.9 v(wn)=0.9 v(xres.sump)=0.6 v(xres.sumn)=0.6 v(cm2)={cm_start}

* KLU roughly halves the transient time of this netlist
.option klu

.control
set num_threads=1
op
let reference = v(xres.xota.vcmr)
alterparam cm_start = $&reference
reset
* A 0.5 ns step limit in place of 0.2 ns takes 40 % of the time points off
* the transient, and moved the error from 0.599 % to 0.597 % at tt and from
* 0.862 % to 0.868 % at ss_cold.
save v(wp) v(wn) v(p2e) v(p1e) v(v1p) v(v1n) v(vrefp) v(vrefn) v(vdd_source)
tran 0.05n 152n 0 0.5n
let edge = 0.9 * v(vdd_source)[0]
meas tran tprev when v(p2e)=$&edge fall=2 td=5n
meas tran tend when v(p2e)=$&edge fall=3 td=5n
meas tran thold when v(p1e)=$&edge fall=3 td=5n
let w = v(wp) - v(wn)
let v1 = v(v1p) - v(v1n)
let vref = v(vrefp) - v(vrefn)
meas tran wprev find w at=tprev
meas tran wend find w at=tend
meas tran v1held find v1 at=thold
meas tran vrefend find vref at=tend

* Y1 = +1, C = 3 and F = 7, as wired above
let change = 8 * v1held - vrefend * (4 * 1 + 0.5 * (2 * 3 - 3) + (2 * 7 - 15) / 16)
let wref = wprev + change
let error = 100 * abs(wend - wref) / abs(change)
echo "w_prev_v = $&wprev"
echo "w_ref_v = $&wref"
echo "w_end_v = $&wend"
echo "error_pct = $&error"
.endc
.end
