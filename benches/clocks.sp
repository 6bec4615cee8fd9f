clocks: clockgen phase timing under chip loads
* ==============================================================================
* clocks.sp   clockgen gaps, delays and edges under chip loads
* ==============================================================================
.include cells/clockgen.spice

Vsup   vdd  0    {vdd}
Vclk   clks 0    pulse(0 {vdd} 1n 100p 100p 24.9n 50n)
Rclk   clks clk  100

Xdut vdd 0 clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb sa sb clockgen

* switch-gate loads across the chip
Cp1    p1   0 0.25p
Cp1b   p1b  0 0.25p
Cp1e   p1e  0 0.25p
Cp1eb  p1eb 0 0.25p
Cp2    p2   0 0.25p
Cp2b   p2b  0 0.25p
Cp2e   p2e  0 0.25p
Cp2eb  p2eb 0 0.25p
Cp1d   p1d  0 0.1p
Cp1db  p1db 0 0.05p
* strobes: 17 and 3 StrongARM clocks plus wire
Csa    sa   0 0.2p
Csb    sb   0 0.05p

.control
set num_threads=1
save vdd clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb sa sb i(vsup)
tran 50p 60n
let hv = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]

* end of phase 1 (about 27 ns) and start of phase 2
meas tran e_p1   when v(p1)=$&hv   fall=1 from=10n
meas tran e_p1e  when v(p1e)=$&hv  fall=1 from=10n
meas tran e_p1d  when v(p1d)=$&hv  fall=1 from=10n
meas tran e_p1b  when v(p1b)=$&hv  rise=1 from=10n
meas tran e_p1eb when v(p1eb)=$&hv rise=1 from=10n
meas tran e_p1db when v(p1db)=$&hv rise=1 from=10n
meas tran s_p2   when v(p2)=$&hv   rise=1 from=10n
meas tran s_p2e  when v(p2e)=$&hv  rise=1 from=10n
meas tran s_p2b  when v(p2b)=$&hv  fall=1 from=10n
meas tran s_p2eb when v(p2eb)=$&hv fall=1 from=10n

* end of phase 2 (about 53 ns) and start of the next phase 1
meas tran e_p2   when v(p2)=$&hv   fall=1 from=40n
meas tran e_p2e  when v(p2e)=$&hv  fall=1 from=40n
meas tran e_p2b  when v(p2b)=$&hv  rise=1 from=40n
meas tran e_p2eb when v(p2eb)=$&hv rise=1 from=40n
meas tran s_p1   when v(p1)=$&hv   rise=1 from=40n
meas tran s_p1e  when v(p1e)=$&hv  rise=1 from=40n
meas tran s_p1d  when v(p1d)=$&hv  rise=1 from=40n
meas tran s_p1b  when v(p1b)=$&hv  fall=1 from=40n
meas tran s_p1eb when v(p1eb)=$&hv fall=1 from=40n
meas tran s_p1db when v(p1db)=$&hv fall=1 from=40n

* phase 1 of the same period
meas tran r_p1   when v(p1)=$&hv   rise=1 from=0.5n
meas tran r_p1e  when v(p1e)=$&hv  rise=1 from=0.5n
meas tran r_p1d  when v(p1d)=$&hv  rise=1 from=0.5n
meas tran r_sb   when v(sb)=$&hv   rise=1 from=0.5n
meas tran f_sb   when v(sb)=$&hv   fall=1 from=40n
meas tran f_sa   when v(sa)=$&hv   fall=1 from=10n
meas tran r_sa   when v(sa)=$&hv   rise=1 from=40n

* 10-90 % edges of the 1 pF phases
meas tran tr_p1   trig v(p1)   val=$&lo rise=1 from=40n targ v(p1)   val=$&hi rise=1 from=40n
meas tran tf_p1   trig v(p1)   val=$&hi fall=1 from=10n targ v(p1)   val=$&lo fall=1 from=10n
meas tran tr_p1b  trig v(p1b)  val=$&lo rise=1 from=10n targ v(p1b)  val=$&hi rise=1 from=10n
meas tran tf_p1b  trig v(p1b)  val=$&hi fall=1 from=40n targ v(p1b)  val=$&lo fall=1 from=40n
meas tran tr_p2   trig v(p2)   val=$&lo rise=1 from=10n targ v(p2)   val=$&hi rise=1 from=10n
meas tran tf_p2   trig v(p2)   val=$&hi fall=1 from=40n targ v(p2)   val=$&lo fall=1 from=40n
meas tran tr_p1e  trig v(p1e)  val=$&lo rise=1 from=40n targ v(p1e)  val=$&hi rise=1 from=40n
meas tran tf_p1e  trig v(p1e)  val=$&hi fall=1 from=10n targ v(p1e)  val=$&lo fall=1 from=10n
meas tran tr_p2eb trig v(p2eb) val=$&lo rise=1 from=40n targ v(p2eb) val=$&hi rise=1 from=40n
meas tran tf_p2eb trig v(p2eb) val=$&hi fall=1 from=10n targ v(p2eb) val=$&lo fall=1 from=10n
meas tran iavg avg i(vsup) from=3n to=53n

* pairwise max and min, as ngspice's vecmax takes a single vector
let m1 = (e_p1 + e_p1e + abs(e_p1 - e_p1e))/2
let m2 = (e_p1d + e_p1b + abs(e_p1d - e_p1b))/2
let m3 = (e_p1eb + e_p1db + abs(e_p1eb - e_p1db))/2
let m4 = (m1 + m2 + abs(m1 - m2))/2
let p1end = (m4 + m3 + abs(m4 - m3))/2
let m1 = (s_p2 + s_p2e - abs(s_p2 - s_p2e))/2
let m2 = (s_p2b + s_p2eb - abs(s_p2b - s_p2eb))/2
let p2beg = (m1 + m2 - abs(m1 - m2))/2
let m1 = (e_p2 + e_p2e + abs(e_p2 - e_p2e))/2
let m2 = (e_p2b + e_p2eb + abs(e_p2b - e_p2eb))/2
let p2end = (m1 + m2 + abs(m1 - m2))/2
let m1 = (s_p1 + s_p1e - abs(s_p1 - s_p1e))/2
let m2 = (s_p1d + s_p1b - abs(s_p1d - s_p1b))/2
let m3 = (s_p1eb + s_p1db - abs(s_p1eb - s_p1db))/2
let m4 = (m1 + m2 - abs(m1 - m2))/2
let p1beg = (m4 + m3 - abs(m4 - m3))/2
let gap12 = (p2beg - p1end)*1e9
let gap21 = (p1beg - p2end)*1e9
let gap_min_ns = (gap12 + gap21 - abs(gap12 - gap21))/2
let p1d_delay_ns = (r_p1d - r_p1)*1e9
let sb_delay_ns = (r_sb - r_p1)*1e9
let p1e_lead_ns = (e_p1 - e_p1e)*1e9
let p2e_lead_ns = (e_p2 - e_p2e)*1e9
let p1e_rise_skew_ns = (r_p1e - r_p1)*1e9
let sb_fall_ns = (f_sb - s_p1)*1e9
let sa_rise_ns = (r_sa - e_p2)*1e9
let sa_fall_ns = (f_sa - s_p2)*1e9
let k1 = abs(e_p1b - e_p1)
let k2 = abs(s_p1b - s_p1)
let k3 = abs(e_p2b - e_p2)
let k4 = abs(s_p2b - s_p2)
let k1 = (k1 + k2 + abs(k1 - k2))/2
let k3 = (k3 + k4 + abs(k3 - k4))/2
let pair_skew_ns = 1e9*(k1 + k3 + abs(k1 - k3))/2
let p1_high_ns = (e_p1 - r_p1)*1e9
let emax = tr_p1
let emax = (emax + tf_p1 + abs(emax - tf_p1))/2
let emax = (emax + tr_p1b + abs(emax - tr_p1b))/2
let emax = (emax + tf_p1b + abs(emax - tf_p1b))/2
let emax = (emax + tr_p2 + abs(emax - tr_p2))/2
let emax = (emax + tf_p2 + abs(emax - tf_p2))/2
let emax = (emax + tr_p1e + abs(emax - tr_p1e))/2
let emax = (emax + tf_p1e + abs(emax - tf_p1e))/2
let emax = (emax + tr_p2eb + abs(emax - tr_p2eb))/2
let emax = (emax + tf_p2eb + abs(emax - tf_p2eb))/2
let edge_max_ns = emax*1e9
let supply_ma = -iavg*1e3
echo "gap_min_ns = $&gap_min_ns"
echo "gap12_ns = $&gap12"
echo "gap21_ns = $&gap21"
echo "p1d_delay_ns = $&p1d_delay_ns"
echo "sb_delay_ns = $&sb_delay_ns"
echo "p1e_lead_ns = $&p1e_lead_ns"
echo "p2e_lead_ns = $&p2e_lead_ns"
echo "p1e_rise_skew_ns = $&p1e_rise_skew_ns"
echo "pair_skew_ns = $&pair_skew_ns"
echo "sb_fall_ns = $&sb_fall_ns"
echo "sa_rise_ns = $&sa_rise_ns"
echo "sa_fall_ns = $&sa_fall_ns"
echo "p1_high_ns = $&p1_high_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "supply_ma = $&supply_ma"
.endc
.end
