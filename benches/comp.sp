comp bench: comparator at the +0.7 V fine threshold, offset and decision time
* ==============================================================================
* comp.sp   comparator offset and decision time at +0.7 V
* ==============================================================================

.param vw=0.7 qi=0

* The default reltol leaves about 1 mV of error on the 0.9 V floating gates,
* which made the decision non-monotonic in W near the trip point.
.option reltol=1e-5 vntol=1e-8

* ------------------------------------------------------------------------------
* Supplies, references, bias
* ------------------------------------------------------------------------------
VDD  vdd 0 {vdd}
VRP  refp_s 0 1.3
VRN  refn_s 0 0.5
RRP  refp_s refp 10
RRN  refn_s refn 10
VCM  vcm_s 0 0.9
RCM  vcm_s vcm 50
IBN  vdd vbn 10u
XBN  vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XLAD refp refn 0 tm7 tm6 tm5 tm4 tm3 tm2 tm1 t0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 ladder

* ------------------------------------------------------------------------------
* Fine-comparator clocks, 50 ns period, 100 ps edges
* ------------------------------------------------------------------------------
* P1 0.5..24 ns, P1E falls 0.5 ns early, P2 25.5..49 ns, SA = not P2 after 49 ns
VP1   p1_s   0 pulse(0 {vdd} 0.5n  0.1n 0.1n 23.4n 50n)
VP1B  p1b_s  0 pulse({vdd} 0 0.5n  0.1n 0.1n 23.4n 50n)
VP1E  p1e_s  0 pulse(0 {vdd} 0.5n  0.1n 0.1n 22.9n 50n)
VP1EB p1eb_s 0 pulse({vdd} 0 0.5n  0.1n 0.1n 22.9n 50n)
VP2   p2_s   0 pulse(0 {vdd} 25.5n 0.1n 0.1n 23.4n 50n)
VP2B  p2b_s  0 pulse({vdd} 0 25.5n 0.1n 0.1n 23.4n 50n)
VSA   sa_s   0 pulse(0 {vdd} 49n   0.1n 0.1n 26.4n 50n)
RP1   p1_s   p1   100
RP1B  p1b_s  p1b  100
RP1E  p1e_s  p1e  100
RP1EB p1eb_s p1eb 100
RP2   p2_s   p2   100
RP2B  p2b_s  p2b  100
RSA   sa_s   sa   100

* ------------------------------------------------------------------------------
* W input and comparator
* ------------------------------------------------------------------------------
VWP wp_s 0 {0.9+vw/2}
VWN wn_s 0 {0.9-vw/2}
RWP wp_s wp 500
RWN wn_s wn 500

VDUT vdd vddc 0
XDUT vddc 0 tp7 tm7 wp wn p1 p1b p1e p1eb p2 p2b sa vcm vbn q qb comparator

* floating top plates start at the reset level, latch state from qi
.ic v(xdut.gp)=0.9 v(xdut.gn)=0.9 v(q)={qi*vdd} v(qb)={vdd-qi*vdd}

.control
set num_threads=1
save v(q) v(qb) v(sa) v(vdd) i(vdut)

* Binary search for the trip point over +-100 mV, one decision a run, to
* 0.1 mV in 11 runs. An offset beyond the window reads as its edge, more than
* six times the row's limit. W is altered on its sources, as a reset reloads
* the whole deck. Steps of up to 0.5 ns in place of 0.1 ns halve the time
* points, and moved 4 of the 40 tt trip points by one search step of 0.1 mV.
set lo = 0.6
set hi = 0.8
let k = 0
while k < 11
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  let level_p = 0.9 + mid / 2
  let level_n = 0.9 - mid / 2
  alter vwp dc = $&level_p
  alter vwn dc = $&level_n
  tran 0.1n 50.8n 0 0.5n
  let half = v(vdd)[0] / 2
  let qend = v(q)[length(v(q)) - 1]
  if qend > half
    set hi = $mid
  else
    set lo = $mid
  end
  let k = k + 1
end
let trip = ($lo + $hi) / 2
let offset = (trip - 0.7) * 1000
echo "offset_mv = $&offset"
set trip = "$&trip"

* decision time 1 mV past the trip point, latch first holding the other code
let wb = $trip + 0.001
set wb = "$&wb"
alterparam vw = $wb
alterparam qi = 0
reset
tran 0.1n 52n 0 0.5n
let half = v(vdd)[0] / 2
meas tran tup trig v(sa) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran istat avg i(vdut) from=30n to=48n
set tup = "$&tup"
set istat = "$&istat"
let wb = $trip - 0.001
set wb = "$&wb"
alterparam vw = $wb
alterparam qi = 1
reset
tran 0.1n 52n 0 0.5n
let half = v(vdd)[0] / 2
meas tran tdn trig v(sa) val=$&half rise=1 targ v(qb) val=$&half rise=1
let tdec = max($tup, tdn) * 1e9
let idd = $istat * 1e6
echo "tdec_ns = $&tdec"
echo "idd_ua = $&idd"
.endc
.end
