* ==============================================================================
* ota.spice   folded-cascode OTA with switched-capacitor CMFB
* ==============================================================================

.subckt ota VDD VSS INP INN OUTP OUTN VCM IREF P1 P1B P2 P2B CMO CMI

* ------------------------------------------------------------------------------
* Bias from IREF
* ------------------------------------------------------------------------------

* reference diode, low-voltage cascode
XMR1   ref1 IREF VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1C  IREF VBNC ref1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS wide-swing reference, 20 uA
XMS1   sink1 IREF VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1C  VBP   VBNC sink1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1C  VBP   VBPC pref1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1   pref1 VBP  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* top-source reference, regular PMOS for output resistance, 20 uA
XMS3   sink3 IREF VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3C  VBT   VBNC sink3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4C  VBT   VBPC pref4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.75 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4   pref4 VBT  VDD   VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS cascode gate, 10 uA
XMS2   sink2 IREF VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2C  VBPC  VBNC sink2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2   VBPC  VBPC VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* start-up: IREF rises while VBNC is low and lifts VBNC, off once biased
XMST   VDD   IREF VBNC  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS cascode gate, 10 uA
XMP3   pref3 VBP  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3C  VBNC  VBPC pref3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2   VBNC  VBNC VSS   VSS sky130_fd_pr__nfet_01v8 w=0.7 l=1.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

* ------------------------------------------------------------------------------
* Main amplifier
* ------------------------------------------------------------------------------

* tail, 680 uA
XMT    tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=136 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, 340 uA each
XMIP   dinp INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIN   dinn INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input cascodes, gates at VSS to track the input pair
XMICP  foldn VSS dinp VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=14 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMICN  foldp VSS dinn VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=14 ad=2.9 as=2.9 pd=20.58 ps=20.58

* top sources, 80 uA each
XMTP   topp VBT VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTN   topn VBT VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS cascodes
XMCPP  OUTP VBPC topp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.75 m=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCPN  OUTN VBPC topn VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.75 m=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS cascodes
XMCNP  OUTP VBNC foldp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCNN  OUTN VBNC foldn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom sources, fixed part 210 uA
XMBP   foldp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=52 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN   foldn IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=52 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom sources, CMFB part 210 uA
XMBCP  foldp CMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=52 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBCN  foldn CMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=52 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------------

* sense capacitors
XCSP   OUTP CMO sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN   OUTN CMO sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* refresh capacitors
XCRP   crpo crpi sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCRN   crno crni sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* P2: refresh between VCM and VBN, transmission gates for ss_cold
XSRP1N crpo P2  VCM  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRP1P crpo P2B VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRN1N crno P2  VCM  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRN1P crno P2B VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRP2  crpi P2  IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRN2  crni P2  IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRP2P crpi P2B IREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRN2P crni P2B IREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* P1: parallel with the sense capacitors
XSCP1N crpo P1  OUTP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSCP1P crpo P1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSCN1N crno P1  OUTN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSCN1P crno P1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSCP2  crpi P1  CMO  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSCN2  crni P1  CMO  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSCP2P crpi P1B CMO  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSCN2P crni P1B CMO  VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire and plate loads (estimates)
CWOP   OUTP VSS 20f
CWON   OUTN VSS 20f
CWCM   CMO  VSS 5f

.ends
