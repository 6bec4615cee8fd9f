Amants first-stage input-referred noise for the model
* ==============================================================================
* noise.sp   first-stage input noise for the model
* ==============================================================================
* Estimate from .noise at the corner's temperature, because ngspice has no
* periodic noise analysis and its devices are silent in transient. P1 samples
* kT/C on Cs; P2 adds the noise of OTA1 and the switches, held as charge on Ci
* when the summing node opens. Both are white after sampling, so 1/OSR of each
* falls in the 1.25 MHz band.

.include @HEADER@
.include @NETLIST@

VVDD vdd 0 {vdd}
VVREFP vrefp 0 1.3
VVREFN vrefn 0 0.5
VVCM vcm 0 0.9
VVCMI vcmi 0 0.6
IBIAS 0 ibias 20u
VINP inp 0 dc 0.9 ac 1
VINN inn 0 0.9

XBIAS vdd 0 ibias io1 io2 vbn bias
IO2LOAD io2 0 0

* integrator held in P2 with the DAC at zero
XINT vdd 0 inp inn vrefp vrefn vcm vcmi io1
+ 0 vdd 0 vdd vdd 0 vdd 0 0 vdd vdd 0 0 vdd
+ v1p v1n v1p v1n cm1 cm1 integrator

* Bench-only DC paths, noiseless and far below the band: the summing nodes
* float in P2 and the CMFB holds its control on capacitors.
RSUMP xint.sump vcmi 1e9 noisy=0
RSUMN xint.sumn vcmi 1e9 noisy=0
BSERVO servo 0 v = v(io1) + 0.5 * (v(v1p) + v(v1n)) - 0.9
RSERVO servo cm1 1e8 noisy=0

* charge held on Ci when the summing-node switch opens
BHELD held 0 v = v(v1p) - v(xint.sumn) - v(v1n) + v(xint.sump)

* Cs of one side at this corner, with a resistor for its kT/C
VCS cstop 0 dc 0 ac 1
RCS cstop csmid 1k
XCS csmid 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=10 mult=10

* The extracted integrator's operating point needs more than the default 100
* DC iterations; with fewer, gmin and source stepping both give up and the
* transient operating point leaves the outputs 0.36 V above VCM.
.option itl1=500
@TEMP@

.control
set num_threads=1
* no save list: ngspice aborts .noise when one is given
op
let cm_out = 0.5 * (v(v1p) + v(v1n))
echo "cm_out_v = $&cm_out"
noise v(csmid) VCS dec 20 1 100g
setplot noise2
let ktc = onoise_total^2
noise v(held) VINP dec 20 100k 100g
setplot noise4
let ota = onoise_total^2
let inband = 1e6 * sqrt((2 * noise2.ktc + 4 * ota) / 8)
let ktc_uv = 1e6 * sqrt(2 * noise2.ktc / 8)
echo "ktc_uv = $&ktc_uv"
echo "inband_uv = $&inband"
.endc
.end
