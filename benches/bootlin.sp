Amants input switch linearity with bottom-plate sampling
* ------------------------------------------------------------------------------
* Both bootstrapped switches sample a full-scale 937.5 kHz sine (3 cycles in
* 64 samples) onto Cs = 1 pF a side, top plates at VCMI until the P1E fall.
* The charge is read mid-P2, when both plates float. A source with a known
* -60 dBc third harmonic is sampled at the same instants to check the
* measurement in every run.
* ------------------------------------------------------------------------------
.include cells/clockgen.spice

VVDD   vdd_source  0 {vdd}
RVDD   vdd_source  vdd 0.5
VVCMI  vcmi_source 0 0.6
RVCMI  vcmi_source vcmi 5

* full-scale sine through the source impedance
VINP inp_source 0 sin(0.9  0.4 937.5k 0 0 0)
VINN inn_source 0 sin(0.9 -0.4 937.5k 0 0 0)
RINP inp_source inp 50
RINN inn_source inn 50
VCLK clk_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
RCLK clk_source clk 50

* known answer, 0.8 V and 0.8 mV at three times the frequency
VK1 known_mid 0     sin(0 0.8    937.5k 0 0 0)
VK3 known known_mid sin(0 0.8m 2.8125meg 0 0 0)
RK  known 0 1meg

XCLK vdd 0 clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb sa sb clockgen

* switches and capacitors as in the integrator
XBSP vdd 0 p1 p1b inp bsp bootstrap
XBSN vdd 0 p1 p1b inn bsn bootstrap
XCSP tsp bsp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=10 mult=10
XCSN tsn bsn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=10 mult=10
XTRP tsp p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTRN tsn p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The residue of the fit is tens of microvolts, and ngspice's default
* tolerances leave about 0.2 mV of step-to-step error on the plates, which
* read as -73 dBc at ff_cold. At tt, reltol=1e-4 moved the figure from -107
* to -117 dBc, and trtol=20 to -108 dBc, so the tolerances stay. A 1 ns step
* limit in place of 0.1 ns took a sixth off the run and moved it by 0.1 dB.
.option klu reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
set num_threads=1
set filetype=binary
save v(vdd_source) v(p2) v(p1e) v(known) v(bsp) v(bsn) v(tsp) v(tsn)
tran 0.05n 3.4u 0 1n
write bootlin.raw
.endc
.end
