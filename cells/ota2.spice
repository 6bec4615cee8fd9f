* ==============================================================================
* ota2.spice   residue integrator OTA, folded cascode with SC CMFB
* ==============================================================================

.subckt ota2 VDD VSS INP INN OUTP OUTN VCM VCMI IREF P1 P1B P2 P2B CMO CMI

* Every multiplied device repeats m as mult. The kit divides its mismatch draw
* by the square root of w*l*mult, and m alone would give the whole device the
* mismatch of one finger.

* ------------------------------------------------------------------------------
* Bias from IREF
* ------------------------------------------------------------------------------

* reference diode, low-voltage cascode; l = 2 as in the bottom sources it sets
XMR1   ref1  IREF VSS   VSS sky130_fd_pr__nfet_01v8     w=4   l=2    m=5   mult=5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMR1C  IREF  VBNC ref1  VSS sky130_fd_pr__nfet_01v8     w=4   l=1                   ad=1.16   as=1.16   pd=8.58   ps=8.58

* PMOS wide-swing reference, 20 uA; l = 0.5 as in the tail it sets
XMS1   sink1 IREF VSS   VSS sky130_fd_pr__nfet_01v8     w=4   l=2    m=5   mult=5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMS1C  VBP   VBNC sink1 VSS sky130_fd_pr__nfet_01v8     w=4   l=1                   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMP1C  VBP   VBPC pref1 VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5  m=4   mult=4   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMP1   pref1 VBP  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5    m=4   mult=4   ad=2.32   as=2.32   pd=16.58  ps=16.58

* top-source reference, regular PMOS for output resistance, 20 uA
XMS3   sink3 IREF VSS   VSS sky130_fd_pr__nfet_01v8     w=4   l=2    m=5   mult=5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMS3C  VBT   VBNC sink3 VSS sky130_fd_pr__nfet_01v8     w=4   l=1                   ad=1.16   as=1.16   pd=8.58   ps=8.58
XMP4C  VBT   VBPC pref4 VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.75 m=5   mult=5   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMP4   pref4 VBT  VDD   VDD sky130_fd_pr__pfet_01v8     w=5   l=1    m=8   mult=8   ad=1.45   as=1.45   pd=10.58  ps=10.58

* PMOS cascode gate, 10 uA; narrow diode leaves the top sources 0.27 V at ss_hot
XMS2   sink2 IREF VSS   VSS sky130_fd_pr__nfet_01v8     w=2   l=2    m=5   mult=5   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMS2C  VBPC  VBNC sink2 VSS sky130_fd_pr__nfet_01v8     w=2   l=1                   ad=0.58   as=0.58   pd=4.58   ps=4.58
XMP2   VBPC  VBPC VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1                   ad=0.435  as=0.435  pd=3.58   ps=3.58

* Start-up: IREF rises while VBNC is low and lifts VBNC, off once biased. It
* is low-Vt and wide because at ss_cold a 0.42/1 device took 1.5 us.
XMST   VDD   IREF VBNC  VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=0.5                 ad=1.16   as=1.16   pd=8.58   ps=8.58

* Start-up injector: while VBP sits at VDD the pull-up XSU2 is off, XSU3 on
* the high IREF holds su low and XSU1 drives VBNC up, so the bias loop starts
* at once. Biased, XSU2 mirrors about 1 uA against 0.1 uA in XSU3 and su sits at VDD.
XSU1   VBNC  su   VDD   VDD sky130_fd_pr__pfet_01v8     w=1   l=0.5                 ad=0.29   as=0.29   pd=2.58   ps=2.58
XSU2   su    VBP  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=0.5                 ad=0.29   as=0.29   pd=2.58   ps=2.58
XSU3   su    IREF VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=8                  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* NMOS cascode gate, 20 uA. The l = 2 cascodes' gates hold about 4 pF, and
* at 10 uA OTA2's bias settled late enough at ss_cold to leave the common
* modes outside their window until 2.35 us. The folding nodes sit near 0.2 V
* there.
XMP3   pref3 VBP  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5  m=4   mult=4   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMP3C  VBNC  VBPC pref3 VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5  m=4   mult=4   ad=2.32   as=2.32   pd=16.58  ps=16.58
XMN2   VBNC  VBNC VSS   VSS sky130_fd_pr__nfet_01v8     w=1.4 l=1.5                 ad=0.406  as=0.406  pd=3.38   ps=3.38

* ------------------------------------------------------------------------------
* Main amplifier
* ------------------------------------------------------------------------------
* The P2 load is mostly the fine comparators tracking W at a feedback factor
* near 0.05 under the estimated loads, so the input pair takes most of the
* current for gm.

* tail, 2 mA; l = 0.5 halves its gate and drain area against l = 1
XMT    tail  VBP  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5    m=400 mult=400 ad=2.32   as=2.32   pd=16.58  ps=16.58

* input pair, 1 mA each; 64 fingers for gm against the summing-node load
XMIP   dinp  INP  tail  VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.35 m=64  mult=64  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMIN   dinn  INN  tail  VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.35 m=64  mult=64  ad=2.9    as=2.9    pd=20.58  ps=20.58

* input cascodes, gates at VSS to track the input pair
XMICP  foldn VSS  dinp  VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5  m=32  mult=32  ad=2.9    as=2.9    pd=20.58  ps=20.58
XMICN  foldp VSS  dinn  VDD sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5  m=32  mult=32  ad=2.9    as=2.9    pd=20.58  ps=20.58

* top sources, 200 uA each
XMTP   topp  VBT  VDD   VDD sky130_fd_pr__pfet_01v8     w=5   l=1    m=80  mult=80  ad=1.45   as=1.45   pd=10.58  ps=10.58
XMTN   topn  VBT  VDD   VDD sky130_fd_pr__pfet_01v8     w=5   l=1    m=80  mult=80  ad=1.45   as=1.45   pd=10.58  ps=10.58

* PMOS cascodes, l = 1 to keep their drain capacitance off W
XMCPP  OUTP  VBPC topp  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=1    m=40  mult=40  ad=2.32   as=2.32   pd=16.58  ps=16.58
XMCPN  OUTN  VBPC topn  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=1    m=40  mult=40  ad=2.32   as=2.32   pd=16.58  ps=16.58

* NMOS cascodes; l = 2 for the gain at the W swing, which the transfer needs
XMCNP  OUTP  VBNC foldp VSS sky130_fd_pr__nfet_01v8     w=4   l=2    m=28  mult=28  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMCNN  OUTN  VBNC foldn VSS sky130_fd_pr__nfet_01v8     w=4   l=2    m=28  mult=28  ad=1.16   as=1.16   pd=8.58   ps=8.58

* bottom sources, fixed part 930 uA, l = 2 for the folding-node resistance
XMBP   foldp IREF VSS   VSS sky130_fd_pr__nfet_01v8     w=4   l=2    m=232 mult=232 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMBN   foldn IREF VSS   VSS sky130_fd_pr__nfet_01v8     w=4   l=2    m=232 mult=232 ad=1.16   as=1.16   pd=8.58   ps=8.58

* Bottom sources, CMFB part 270 uA. Short gates hold the control's load to
* about 1.2 pF, so a refresh moves it by a tenth of its error; they do not
* track IREF over the corners, so the replica below sets their refresh level.
XMBCP  foldp CMI  VSS   VSS sky130_fd_pr__nfet_01v8     w=4   l=0.5    m=48  mult=48  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMBCN  foldn CMI  VSS   VSS sky130_fd_pr__nfet_01v8     w=4   l=0.5    m=48  mult=48  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Refresh level: a 1/40 copy of one half of the amplifier
* ------------------------------------------------------------------------------
* Top source, cascode, tail share, input and input cascode as in the main
* branch, with its CMFB source closed as a diode through the NMOS cascode:
* VCMR is the control level at which the bottom sources sink what the top and
* the input give, so the refresh capacitors, charged to VCM - VCMR, put the
* outputs at VCM. The input copy sits on VCMI, where INP and INN rest: on
* INP and INN themselves, the copy lost its input current whenever the summing
* nodes rose at power-up, VCMR fell to ground and the common mode swung
* between the rails for 0.8 us.
XRT    rtail VBP  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5  m=5   mult=5   ad=2.32   as=2.32   pd=16.58  ps=16.58
XRI    rdin  VCMI rtail VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 m=2   mult=2   ad=2.32   as=2.32   pd=16.58  ps=16.58
XRIC   rfold VSS  rdin  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.5                 ad=2.32   as=2.32   pd=16.58  ps=16.58
XRTS   rtop  VBT  VDD   VDD sky130_fd_pr__pfet_01v8     w=5   l=1    m=2   mult=2   ad=1.45   as=1.45   pd=10.58  ps=10.58
XRPC   VCMR  VBPC rtop  VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=1                   ad=2.32   as=2.32   pd=16.58  ps=16.58
XRNC   VCMR  VBNC rfold VSS sky130_fd_pr__nfet_01v8     w=2.8 l=2                   ad=0.812  as=0.812  pd=6.38   ps=6.38
* fixed part 5.8 fingers, CMFB part 1.2 fingers
XRB    rfold IREF VSS   VSS sky130_fd_pr__nfet_01v8     w=4   l=2    m=5   mult=5   ad=1.16   as=1.16   pd=8.58   ps=8.58
XRBF   rfold IREF VSS   VSS sky130_fd_pr__nfet_01v8     w=3.2 l=2                   ad=0.928  as=0.928  pd=7.38   ps=7.38
XRBC   rfold VCMR VSS   VSS sky130_fd_pr__nfet_01v8     w=4.8 l=0.5                 ad=1.392  as=1.392  pd=10.18  ps=10.18
* holds VCMR against the refresh capacitors' charge, 200 fF
XCVR   VCMR VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------------

* sense capacitors, 55 fF, small because W carries them in P2
XCSP   OUTP CMO sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN   OUTN CMO sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* refresh capacitors equal to the sense capacitors
XCRP   crpo crpi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCRN   crno crni sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* The outer plates pass VCM and W. Regular-Vt switches of 0.42 um were nearly
* off there at ss_cold and left W's common mode 20 mV low, so they are
* low-Vt transmission gates of 6 um. The inner plates pass VCMR and CMO, near
* 0.75 V, and every charge their switches leave on the floating plate each
* cycle moves the outputs' rest by q / 2 Cr: 1 um NMOS left W's common mode
* 33 mV high at ff_cold, so they are minimum low-Vt gates, each with its PMOS
* to return the opposite charge.

* P2: refresh between VCM and VCMR
XSRP1N crpo P2  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
XSRP1P crpo P2B VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74   as=1.74   pd=12.58 ps=12.58
XSRN1N crno P2  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
XSRN1P crno P2B VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74   as=1.74   pd=12.58 ps=12.58
XSRP2  crpi P2  VCMR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSRN2  crni P2  VCMR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSRP2P crpi P2B VCMR VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSRN2P crni P2B VCMR VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* P1: parallel with the sense capacitors
XSCP1N crpo P1  OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
XSCP1P crpo P1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74   as=1.74   pd=12.58 ps=12.58
XSCN1N crno P1  OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
XSCN1P crno P1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74   as=1.74   pd=12.58 ps=12.58
XSCP2  crpi P1  CMO  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSCN2  crni P1  CMO  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSCP2P crpi P1B CMO  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XSCN2P crni P1B CMO  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Wire and plate loads (estimates)
* ------------------------------------------------------------------------------
* Scaled from the drawn OTA1's extraction by device area: its folding nodes
* carry 230 to 275 fF, its outputs 290 to 320 fF and its tail about 330 fF,
* and OTA2's devices there are about twice as large. The residue cell adds
* 20 fF of output wiring.
CEFP   foldp VSS 500f
CEFN   foldn VSS 500f
CEOP   OUTP  VSS 310f
CEON   OUTN  VSS 310f
CET    tail  VSS 655f

.ends
