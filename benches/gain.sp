Amants open-loop DC gain of both OTAs
* ------------------------------------------------------------------------------
* Each OTA runs open loop at its operating point: inputs at VCMI, outputs at
* VCM. A 1 Gohm differential servo through a 1 F coupling sets the DC point,
* so at 10 Hz the loop is open by eight decades. The CMFB is held in P1 with a
* bench servo on its control, as in the stability bench. The loads are
* capacitive, so the DC gain does not depend on them.
* ------------------------------------------------------------------------------

VVDD  vdd  0 {vdd}
VVCM  vcm  0 0.9
VVCMI vcmi 0 0.6
IBIAS 0 ibias 20u
XBIAS vdd 0 ibias io1 io2 vbn bias

* OTA1 with its integrator load
XOTA1 vdd 0 inp1 inn1 outp1 outn1 vcm io1 vdd 0 0 vdd cm1 cm1 ota1
CL1P  outp1 0 1.2p
CL1N  outn1 0 1.2p
B1CM  s1cm 0 v = 0.5 * (v(outp1) + v(outn1)) - 0.9 + v(io1)
R1CM  s1cm cm1 1e8 noisy=0
B1FP  f1p 0 v = v(vcmi) + 0.5 * (v(outp1) - v(outn1))
B1FN  f1n 0 v = v(vcmi) - 0.5 * (v(outp1) - v(outn1))
R1FP  f1p inn1 1e9 noisy=0
R1FN  f1n inp1 1e9 noisy=0
V1AP  a1p 0 dc 0 ac 0.5
V1AN  a1n 0 dc 0 ac -0.5
C1AP  a1p inp1 1
C1AN  a1n inn1 1

* OTA2 with its residue load
XOTA2 vdd 0 inp2 inn2 outp2 outn2 vcm vcmi io2 vdd 0 0 vdd cm2 cm2 ota2
CL2P  outp2 0 0.8p
CL2N  outn2 0 0.8p
B2CM  s2cm 0 v = 0.5 * (v(outp2) + v(outn2)) - 0.9 + v(xota2.vcmr)
R2CM  s2cm cm2 1e8 noisy=0
B2FP  f2p 0 v = v(vcmi) + 0.5 * (v(outp2) - v(outn2))
B2FN  f2n 0 v = v(vcmi) - 0.5 * (v(outp2) - v(outn2))
R2FP  f2p inn2 1e9 noisy=0
R2FN  f2n inp2 1e9 noisy=0
V2AP  a2p 0 dc 0 ac 0.5
V2AN  a2n 0 dc 0 ac -0.5
C2AP  a2p inp2 1
C2AN  a2n inn2 1

.nodeset v(outp1)=0.9 v(outn1)=0.9 v(inp1)=0.6 v(inn1)=0.6 v(cm1)=0.72
.nodeset v(outp2)=0.9 v(outn2)=0.9 v(inp2)=0.6 v(inn2)=0.6 v(cm2)=0.72

.control
set num_threads=1
save v(outp1) v(outn1) v(inp1) v(inn1) v(outp2) v(outn2) v(inp2) v(inn2)
op
let ota1_cm_v = 0.5 * (v(outp1) + v(outn1))
let ota2_cm_v = 0.5 * (v(outp2) + v(outn2))
echo "ota1_cm_v = $&ota1_cm_v"
echo "ota2_cm_v = $&ota2_cm_v"
ac dec 10 1 100k
let a1 = db((v(outp1) - v(outn1)) / (v(inp1) - v(inn1)))
let a2 = db((v(outp2) - v(outn2)) / (v(inp2) - v(inn2)))
meas ac ota1_gain_db find a1 at=10
meas ac ota2_gain_db find a2 at=10
.endc
.end
