* ==============================================================================
* bias.spice   cascode bias mirror for OTAs and preamps
* ==============================================================================

.subckt bias VDD VSS IBIAS IO1 IO2 VBN

* ------------------------------------------------------------------------------
* Input diode stack, 20 uA
* ------------------------------------------------------------------------------

* two preamp-tail diodes, 10 uA each
XMN0A  VBN   VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0B  VBN   VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0C  IBIAS IBIAS VBN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamp kickback filter
XCVBN  VBN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ------------------------------------------------------------------------------
* PMOS reference, 20 uA
* ------------------------------------------------------------------------------

XMN1A  sink1 VBN   VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1B  sink1 VBN   VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1C  VBP   IBIAS sink1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP0C  VBP   VBPC  pref  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP0   pref  VBP   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS cascode gate, 10 uA
XMN2   sink2 VBN   VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2C  VBPC  IBIAS sink2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2   VBPC  VBPC  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Cascoded outputs, 20 uA each
* ------------------------------------------------------------------------------

XMP1   out1 VBP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1C  IO1  VBPC out1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3   out2 VBP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3C  IO2  VBPC out2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
