* ==============================================================================
* comparator.spice   threshold-subtracting comparator with StrongARM latch
* ==============================================================================
.subckt comparator VDD VSS AP AN BP BN SMP SMPB SMPE SMPEB TRK TRKB STB VRST VBN Q QB
+ params: width_a=1

* ------------------------------------------------------------------------------
* Input capacitors
* ------------------------------------------------------------------------------
* Every switch passes 0.9 V at 1.62 V, where a standard-Vt gate is off at ss
* and -40 C, so all are low-Vt. The p side carries the mid and upper levels.

* A side, settles the tap step within P1. The coarse comparators track V1 on
* this side in P2 and take width_a = 4: at ss_cold a unit gate pair near 0.9 V
* left V1 loaded by a tail that broke the integrator's settling.
XSAPN AP   SMP  BOTP VSS sky130_fd_pr__nfet_01v8_lvt w={width_a} l=0.15 ad={0.29*width_a} as={0.29*width_a} pd={2*width_a+0.58} ps={2*width_a+0.58}
XSAPP AP   SMPB BOTP VDD sky130_fd_pr__pfet_01v8_lvt w={2*width_a} l=0.35 ad={0.58*width_a} as={0.58*width_a} pd={4*width_a+0.58} ps={4*width_a+0.58}
XSANN AN   SMP  BOTN VSS sky130_fd_pr__nfet_01v8_lvt w={width_a} l=0.15 ad={0.29*width_a} as={0.29*width_a} pd={2*width_a+0.58} ps={2*width_a+0.58}
XSANP AN   SMPB BOTN VDD sky130_fd_pr__pfet_01v8_lvt w={2*width_a} l=0.35 ad={0.58*width_a} as={0.58*width_a} pd={4*width_a+0.58} ps={4*width_a+0.58}

* B side small, because it opens as the latch fires and its charge lands on the gates
XSBPN BP   TRK  BOTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBPP BP   TRKB BOTP VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSBNN BN   TRK  BOTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBNP BN   TRKB BOTN VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* 98 fF each, against the input-pair gate load
XCP BOTP GP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN BOTN GN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* estimates: bottom plate to substrate, top plate wiring
CBOTP BOTP VSS 10f
CBOTN BOTN VSS 10f
CTOPP GP   VSS 2f
CTOPN GN   VSS 2f

* top-plate reset to VRST
XRPN VRST SMPE  GP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPP VRST SMPEB GP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNN VRST SMPE  GN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNP VRST SMPEB GN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* tail, 4 x the 10 uA diode
XTAIL TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair, area for offset, gates at VRST
XINP ON GP TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XINN OP GN TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 20 k loads, gain about 6, output near VDD - 0.4 V
XLP VDD ON VSS sky130_fd_pr__res_high_po_0p69 l=41
XLN VDD OP VSS sky130_fd_pr__res_high_po_0p69 l=41

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* strobe tail
XLT  LTAIL STB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair, long for offset after the preamp gain
XLIP XA OP LTAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLIN XB ON LTAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cross-coupled pairs, minimum size for speed
XLNA LA LB XA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNB LB LA XB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPA LA LB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPB LB LA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge, outputs and internal nodes
XRSA LA STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRSB LB STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRXA XA STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRXB XB STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* Inverters give both latch outputs the same load whatever Q holds. A NAND
* latch straight on LA/LB loaded them unequally and showed several mV of
* input-referred hysteresis.
XIAP SQ LA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIAN SQ LA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIBP RQ LB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIBN RQ LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Q = nor(RQ, QB), QB = nor(SQ, Q)
* series p devices twice as wide
XQP1 QM RQ VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XQP2 Q  QB QM  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XQN1 Q  RQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQN2 Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBP1 BM SQ VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XBP2 QB Q  BM  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XBN1 QB SQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBN2 QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
