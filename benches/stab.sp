Amants loop stability of both OTAs in both phases
* ------------------------------------------------------------------------------
* Tian's two injections at each break: copy a injects voltage, copy b current.
* The differential loops break at FB (feedback plates off the outputs), the
* common-mode loops between the CMFB output CMO and the controlled gates CMI.
* Each copy holds the real loads: residue and flash on V1, flash on W.
* ------------------------------------------------------------------------------
.include cells/residue.spice
.include cells/flash.spice

VVDD vdd 0 {vdd}
VVREFP vrefp 0 1.3
VVREFN vrefn 0 0.5
VVCM vcm 0 0.9
VVCMI vcmi 0 0.6

* static phases: P2 while ph is 1, P1 while it is 0
VPH ph 0 1
BP1  p1  0 v = v(vdd) * (1 - v(ph))
BP1B p1b 0 v = v(vdd) * v(ph)
BP2  p2  0 v = v(vdd) * v(ph)
BP2B p2b 0 v = v(vdd) * (1 - v(ph))

XBIASa vdd 0 ibiasa io1a io2a vbna bias
IBIASa 0 ibiasa 20u
XINTa vdd 0 vcm vcm vrefp vrefn vcm vcmi io1a
+ p1 p1b p1 p1b p2 p2b p2 p2b 0 vdd p2 p2b 0 vdd
+ v1pa v1na fb1pa fb1na cm1oa cm1ia integrator
XRESa vdd 0 v1pa v1na vrefp vrefn vcm vcmi io2a
+ p1 p1b p1 p1b p2 p2b p2 p2b 0 vdd p2 p2b 0 vdd
+ p2 0 p2 p2b vdd p2b 0 p2 0 vdd p2b vdd
+ p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1
+ p1b p1b p1b p1b p1b p1b p1b p1b p1b p1b p1b p1b p1b p1b p1b
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wpa wna fb2pa fb2na cm2oa cm2ia residue
XFLASHa vdd 0 vrefp vrefn vcm vbna v1pa v1na wpa wna
+ p1 p1b p1 p1b p2 p2b p2 p2b p1 0
+ 0 vdd p1 p1b 0 vdd ha hba la lba
+ c0a c1a c2a c0ba c1ba c2ba
+ fa_0 fa_1 fa_2 fa_3 fa_4 fa_5 fa_6 fa_7 fa_8 fa_9 fa_10 fa_11 fa_12 fa_13 fa_14
+ fba_0 fba_1 fba_2 fba_3 fba_4 fba_5 fba_6 fba_7 fba_8 fba_9 fba_10 fba_11 fba_12 fba_13 fba_14
+ flash
* DC paths for the operating point, noiseless and below 200 Hz
RS1Pa xinta.sumn vcmi 1e9 noisy=0
RS1Na xinta.sump vcmi 1e9 noisy=0
RF1Pa xinta.sumn fb1pa 1e11 noisy=0
RF1Na xinta.sump fb1na 1e11 noisy=0
RS2Pa xresa.sumn vcmi 1e9 noisy=0
RS2Na xresa.sump vcmi 1e9 noisy=0
RF2Pa xresa.sumn fb2pa 1e11 noisy=0
RF2Na xresa.sump fb2na 1e11 noisy=0
B1CMa s1a 0 v = 0.5 * (v(v1pa) + v(v1na)) - 0.9 + v(io1a)
R1CMa s1a cm1oa 1e8 noisy=0
B2CMa s2a 0 v = 0.5 * (v(wpa) + v(wna)) - 0.9 + v(xresa.xota.vcmr)
R2CMa s2a cm2oa 1e8 noisy=0

XBIASb vdd 0 ibiasb io1b io2b vbnb bias
IBIASb 0 ibiasb 20u
XINTb vdd 0 vcm vcm vrefp vrefn vcm vcmi io1b
+ p1 p1b p1 p1b p2 p2b p2 p2b 0 vdd p2 p2b 0 vdd
+ v1pb v1nb fb1pb fb1nb cm1ob cm1ib integrator
XRESb vdd 0 v1pb v1nb vrefp vrefn vcm vcmi io2b
+ p1 p1b p1 p1b p2 p2b p2 p2b 0 vdd p2 p2b 0 vdd
+ p2 0 p2 p2b vdd p2b 0 p2 0 vdd p2b vdd
+ p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1
+ p1b p1b p1b p1b p1b p1b p1b p1b p1b p1b p1b p1b p1b p1b p1b
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wpb wnb fb2pb fb2nb cm2ob cm2ib residue
XFLASHb vdd 0 vrefp vrefn vcm vbnb v1pb v1nb wpb wnb
+ p1 p1b p1 p1b p2 p2b p2 p2b p1 0
+ 0 vdd p1 p1b 0 vdd hb hbb lb lbb
+ c0b c1b c2b c0bb c1bb c2bb
+ fb_0 fb_1 fb_2 fb_3 fb_4 fb_5 fb_6 fb_7 fb_8 fb_9 fb_10 fb_11 fb_12 fb_13 fb_14
+ fbb_0 fbb_1 fbb_2 fbb_3 fbb_4 fbb_5 fbb_6 fbb_7 fbb_8 fbb_9 fbb_10 fbb_11 fbb_12 fbb_13 fbb_14
+ flash
* DC paths for the operating point, noiseless and below 200 Hz
RS1Pb xintb.sumn vcmi 1e9 noisy=0
RS1Nb xintb.sump vcmi 1e9 noisy=0
RF1Pb xintb.sumn fb1pb 1e11 noisy=0
RF1Nb xintb.sump fb1nb 1e11 noisy=0
RS2Pb xresb.sumn vcmi 1e9 noisy=0
RS2Nb xresb.sump vcmi 1e9 noisy=0
RF2Pb xresb.sumn fb2pb 1e11 noisy=0
RF2Nb xresb.sump fb2nb 1e11 noisy=0
B1CMb s1b 0 v = 0.5 * (v(v1pb) + v(v1nb)) - 0.9 + v(io1b)
R1CMb s1b cm1ob 1e8 noisy=0
B2CMb s2b 0 v = 0.5 * (v(wpb) + v(wnb)) - 0.9 + v(xresb.xota.vcmr)
R2CMb s2b cm2ob 1e8 noisy=0

* guide the operating point to the working state; at ff_cold the static P2
* point otherwise settles with the input pairs off and the outputs at VDD
.nodeset v(v1pa)=0.9 v(v1na)=0.9 v(wpa)=0.9 v(wna)=0.9
+ v(xinta.sump)=0.6 v(xinta.sumn)=0.6 v(xresa.sump)=0.6 v(xresa.sumn)=0.6
+ v(cm1oa)=0.72 v(cm2oa)=0.72 v(cm1ia)=0.72 v(cm2ia)=0.72
.nodeset v(v1pb)=0.9 v(v1nb)=0.9 v(wpb)=0.9 v(wnb)=0.9
+ v(xintb.sump)=0.6 v(xintb.sumn)=0.6 v(xresb.sump)=0.6 v(xresb.sumn)=0.6
+ v(cm1ob)=0.72 v(cm2ob)=0.72 v(cm1ib)=0.72 v(cm2ib)=0.72

* copy a: voltage injection
VD1Pa fb1pa v1pa dc 0 ac 1
VD1Na fb1na v1na dc 0 ac -1
VD2Pa fb2pa wpa dc 0 ac 1
VD2Na fb2na wna dc 0 ac -1
VC1a cm1ia cm1oa dc 0 ac 1
VC2a cm2ia cm2oa dc 0 ac 1

* copy b: current injection
VD1Pb fb1pb v1pb 0
VD1Nb fb1nb v1nb 0
VD2Pb fb2pb wpb 0
VD2Nb fb2nb wnb 0
VC1b cm1ib cm1ob 0
VC2b cm2ib cm2ob 0
ID1Pb 0 fb1pb dc 0 ac 1
ID1Nb 0 fb1nb dc 0 ac -1
ID2Pb 0 fb2pb dc 0 ac 1
ID2Nb 0 fb2nb dc 0 ac -1
IC1b 0 cm1ib dc 0 ac 1
IC2b 0 cm2ib dc 0 ac 1

.control
set num_threads=1
save v(fb1pa) v(fb1na) v(fb2pa) v(fb2na) v(cm1ia) v(cm2ia) v(fb1pb) v(fb1nb) v(fb2pb) v(fb2nb) v(cm1ib) v(cm2ib)
save i(vd1pa) i(vd1pb) i(vd1na) i(vd1nb) i(vd2pa) i(vd2pb) i(vd2na) i(vd2nb) i(vc1a) i(vc1b) i(vc2a) i(vc2b)

* ------------------------------------------------------------------------------
* P2, then P1
* ------------------------------------------------------------------------------
* Each loop's crossover and margin are cleared before its measures. A loop
* whose gain does not fall through unity inside the sweep is not measured
* and gets a margin of 0, so it fails its row and keeps no other loop's
* crossover. No separate op runs, because ac finds its own and the operating
* point takes nearly all of the time.
set phase = "P2"
foreach level 1 0
  alter vph dc = $level
  ac dec 40 1k 10g
  let va1 = (v(fb1pa) - v(fb1na)) / 2
  let ia1 = (i(vd1pa) - i(vd1na)) / 2
  let vb1 = (v(fb1pb) - v(fb1nb)) / 2
  let ib1 = (i(vd1pb) - i(vd1nb)) / 2
  let va2 = (v(fb2pa) - v(fb2na)) / 2
  let ia2 = (i(vd2pa) - i(vd2na)) / 2
  let vb2 = (v(fb2pb) - v(fb2nb)) / 2
  let ib2 = (i(vd2pb) - i(vd2nb)) / 2
  let t_ota1 = -1 / (1 - 1 / (2 * (ia1 * vb1 - va1 * ib1) + va1 + ib1))
  let t_ota2 = -1 / (1 - 1 / (2 * (ia2 * vb2 - va2 * ib2) + va2 + ib2))
  let t_cm1 = -1 / (1 - 1 / (2 * (i(vc1a) * v(cm1ib) - v(cm1ia) * i(vc1b)) + v(cm1ia) + i(vc1b)))
  let t_cm2 = -1 / (1 - 1 / (2 * (i(vc2a) * v(cm2ib) - v(cm2ia) * i(vc2b)) + v(cm2ia) + i(vc2b)))

  foreach loop ota1 ota2 cm1 cm2
    let gain = mag(t_$loop)
    let margin = 180 + 180 / pi * cph(t_$loop)
    let low_db = db(gain[0])
    let fc = 0
    let pm = 0
    if (gain[0] > 1) & (gain[length(gain) - 1] < 1)
      meas ac fc when gain=1 fall=1
      meas ac pm find margin at=$&fc
      let fc_mhz = fc / 1e6
      echo "$phase $loop: crossover $&fc_mhz MHz, margin $&pm deg, loop gain at 1 kHz $&low_db dB"
    else
      echo "$phase $loop: no unity crossing from 1 kHz to 10 GHz, loop gain at 1 kHz $&low_db dB, margin set to 0"
    end
    set {$loop}_$phase = $&pm
  end
  set phase = "P1"
end

* ------------------------------------------------------------------------------
* Lower of the two phases
* ------------------------------------------------------------------------------
let a = $ota1_P2
let b = $ota1_P1
let lower = a * (a le b) + b * (b lt a)
echo "ota1_pm_deg = $&lower"
let a = $ota2_P2
let b = $ota2_P1
let lower = a * (a le b) + b * (b lt a)
echo "ota2_pm_deg = $&lower"
let a = $cm1_P2
let b = $cm1_P1
let lower = a * (a le b) + b * (b lt a)
echo "cm1_pm_deg = $&lower"
let a = $cm2_P2
let b = $cm2_P1
let lower = a * (a le b) + b * (b lt a)
echo "cm2_pm_deg = $&lower"
.endc
.end
