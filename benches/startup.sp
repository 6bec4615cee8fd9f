Amants start-up of both OTAs from a supply ramp
* ------------------------------------------------------------------------------
* Bias, clock generator, integrator and residue from a 1 us ramp of the supply
* and references, with both DACs idle at zero.
* ------------------------------------------------------------------------------
.include cells/residue.spice
.include cells/clockgen.spice
.include cells/ladder.spice

* ------------------------------------------------------------------------------
* Flash comparator front end
* ------------------------------------------------------------------------------
* The comparator cell's input network and preamplifier, device for
* device. The StrongARM and SR latch are left out, since the common modes do
* not depend on a decision, and only their input gates remain as a load.
.subckt comparator_front VDD VSS AP AN BP BN SMP SMPB SMPE SMPEB TRK TRKB VRST VBN
+ params: width_a=1
XSAPN AP   SMP  BOTP VSS sky130_fd_pr__nfet_01v8_lvt w={width_a} l=0.15 ad={0.29*width_a} as={0.29*width_a} pd={2*width_a+0.58} ps={2*width_a+0.58}
XSAPP AP   SMPB BOTP VDD sky130_fd_pr__pfet_01v8_lvt w={2*width_a} l=0.35 ad={0.58*width_a} as={0.58*width_a} pd={4*width_a+0.58} ps={4*width_a+0.58}
XSANN AN   SMP  BOTN VSS sky130_fd_pr__nfet_01v8_lvt w={width_a} l=0.15 ad={0.29*width_a} as={0.29*width_a} pd={2*width_a+0.58} ps={2*width_a+0.58}
XSANP AN   SMPB BOTN VDD sky130_fd_pr__pfet_01v8_lvt w={2*width_a} l=0.35 ad={0.58*width_a} as={0.58*width_a} pd={4*width_a+0.58} ps={4*width_a+0.58}
XSBPN BP   TRK  BOTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBPP BP   TRKB BOTP VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSBNN BN   TRK  BOTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBNP BN   TRKB BOTN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCP   BOTP GP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN   BOTN GN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
CBOTP BOTP VSS 10f
CBOTN BOTN VSS 10f
CTOPP GP   VSS 2f
CTOPN GN   VSS 2f
XRPN  VRST SMPE  GP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPP  VRST SMPEB GP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNN  VRST SMPE  GN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNP  VRST SMPEB GN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XINP  ON GP TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XINN  OP GN TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLP   VDD ON VSS sky130_fd_pr__res_high_po_0p69 l=41
XLN   VDD OP VSS sky130_fd_pr__res_high_po_0p69 l=41
* estimate: StrongARM input gates, 6 x 1 um
CLGP  OP VSS 45f
CLGN  ON VSS 45f
.ends comparator_front

* ------------------------------------------------------------------------------
* Supplies, references and clock
* ------------------------------------------------------------------------------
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

* ------------------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------------------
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

* ------------------------------------------------------------------------------
* Flash front ends on V1 and W, wired as in the flash cell
* ------------------------------------------------------------------------------
XLADDER vrefp vrefn 0 tm7 tm6 tm5 tm4 tm3 tm2 tm1 t0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 ladder

* Q1: taps in P1, V1 in P2
XQ1H vdd 0 tp2 tm2 v1p v1n p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front
XQ1L vdd 0 tm2 tp2 v1p v1n p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front

* coarse: V1 in P2, the Y1 = 0 taps in P1; the tap-select gates are left out
XC0 vdd 0 v1n v1p tp1 tm1 p2 p2b p2e p2eb p1 p1b vcm vbn comparator_front width_a=4
XC1 vdd 0 v1n v1p t0  t0  p2 p2b p2e p2eb p1 p1b vcm vbn comparator_front width_a=4
XC2 vdd 0 v1n v1p tm1 tp1 p2 p2b p2e p2eb p1 p1b vcm vbn comparator_front width_a=4

* fine: taps in P1, W in P2
XF0  vdd 0 tm7 tp7 wp wn p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front
XF1  vdd 0 tm6 tp6 wp wn p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front
XF2  vdd 0 tm5 tp5 wp wn p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front
XF3  vdd 0 tm4 tp4 wp wn p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front
XF4  vdd 0 tm3 tp3 wp wn p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front
XF5  vdd 0 tm2 tp2 wp wn p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front
XF6  vdd 0 tm1 tp1 wp wn p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front
XF7  vdd 0 t0  t0  wp wn p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front
XF8  vdd 0 tp1 tm1 wp wn p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front
XF9  vdd 0 tp2 tm2 wp wn p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front
XF10 vdd 0 tp3 tm3 wp wn p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front
XF11 vdd 0 tp4 tm4 wp wn p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front
XF12 vdd 0 tp5 tm5 wp wn p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front
XF13 vdd 0 tp6 tm6 wp wn p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front
XF14 vdd 0 tp7 tm7 wp wn p1 p1b p1e p1eb p2 p2b vcm vbn comparator_front

* KLU roughly halves the transient time of this netlist
.option klu

* ------------------------------------------------------------------------------
* Settling of both common modes
* ------------------------------------------------------------------------------
* Each period is sampled 2 ns before its P1 and its P2 ends; the late P2
* sample is where Q1 and the fine flash take V1 and W. settle_us is the last
* sample outside 20 mV, so a run that ends outside reports its own length and
* fails. A run cut short, or a sample missed, reports 1000 us. Both DACs idle,
* so W also integrates V1's offset and drifts apart; final_w_apart_mv shows
* how far.
.control
set num_threads=1
save v(v1p) v(v1n) v(wp) v(wn)
tran 0.2n 3.5u 0 2n
let ended = time[length(time) - 1]
set ended = $&ended
linearize v(v1p) v(v1n) v(wp) v(wn)

* linearize starts a new plot, so every figure is made in it
let ended = $ended
let tstop = 3.5e-6
let period = 50e-9
let grid = 0.2e-9
let cm1 = 0.5 * (v(v1p) + v(v1n)) - 0.9
let cm2 = 0.5 * (v(wp) + v(wn)) - 0.9
let points = floor(tstop / period + 0.5)
let sampled = 0
let last_out = 1000
let final1 = 1000
let final2 = 1000
let apart = 1000
if ended ge tstop - grid
  let last_out = 0
  let k = 0
  while k lt points
    let late_p1 = floor((k * period + 23e-9) / grid + 0.5)
    let late_p2 = floor((k * period + 48e-9) / grid + 0.5)
    let out = (abs(cm1[late_p1]) gt 0.02) + (abs(cm2[late_p1]) gt 0.02)
    let out = out + (abs(cm1[late_p2]) gt 0.02) + (abs(cm2[late_p2]) gt 0.02)
    if out gt 0
      let last_out = (k * period + 48e-9) * 1e6
    end
    let sampled = sampled + 1
    let k = k + 1
  end
  let final1 = 1e3 * cm1[late_p2]
  let final2 = 1e3 * cm2[late_p2]
  let apart = 1e3 * (v(wp)[late_p2] - v(wn)[late_p2])
end
let settle = last_out * (sampled eq points) + 1000 * (sampled ne points)
echo "settle_us = $&settle"
echo "final_cm1_error_mv = $&final1"
echo "final_cm2_error_mv = $&final2"
echo "final_w_apart_mv = $&apart"
.endc
.end
