Amants stage-1 transfers for the model's fit
* ==============================================================================
* stage1.sp   stage-1 transfers for the model's fit
* ==============================================================================
* Drawn integrator with its real clock generator, bias and loads. Every period
* takes one input level X through the source impedance and one DAC code Y1,
* gated by P2 through the DAC logic's own gates. V1 is read at each P1E fall.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/clockgen.spice

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------
VVDD   vdd_source   0 {vdd}
RVDD   vdd_source   vdd 0.5
VVREFP vrefp_source 0 1.3
RVREFP vrefp_source vrefp 5
VVREFN vrefn_source 0 0.5
RVREFN vrefn_source vrefn 5
VVCM   vcm_source   0 0.9
RVCM   vcm_source   vcm 5
VVCMI  vcmi_source  0 0.6
RVCMI  vcmi_source  vcmi 5
IBIAS 0 ibias 20u
RBIAS ibias 0 10meg

* ------------------------------------------------------------------------------
* Input levels and Q1 codes, one a period
* ------------------------------------------------------------------------------
* X moves in mid-P2, while the input switches are open. The codes move just
* after the P2 fall, where Q1's latches move them.
VINP inp_source 0 pwl(@INP_PWL@)
VINN inn_source 0 pwl(@INN_PWL@)
RINP inp_source inp 50
RINN inn_source inn 50
@CODES@

VCLK clk_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
RCLK clk_source clk 50
XBIAS vdd 0 ibias io1 io2 vbn bias
XCLK vdd 0 clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb sa sb clockgen

* Y1 drives and coarse tap selection, as in the DAC logic
XYPB p2 h     0 0 vdd vdd ypb   sky130_fd_sc_hd__nand2_4
XYP  ypb      0 0 vdd vdd yp    sky130_fd_sc_hd__inv_4
XYZB p2 hb l  0 0 vdd vdd yzb   sky130_fd_sc_hd__nand3_4
XYZ  yzb      0 0 vdd vdd yz    sky130_fd_sc_hd__inv_4
XYNB p2 lb    0 0 vdd vdd ynb   sky130_fd_sc_hd__nand2_4
XYN  ynb      0 0 vdd vdd yn    sky130_fd_sc_hd__inv_4
XSPB p1 h     0 0 vdd vdd selpb sky130_fd_sc_hd__nand2_2
XSP  selpb    0 0 vdd vdd selp  sky130_fd_sc_hd__inv_2
XSZB p1 hb l  0 0 vdd vdd selzb sky130_fd_sc_hd__nand3_2
XSZ  selzb    0 0 vdd vdd selz  sky130_fd_sc_hd__inv_2
XSNB p1 lb    0 0 vdd vdd selnb sky130_fd_sc_hd__nand2_2
XSN  selnb    0 0 vdd vdd seln  sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Integrator and its loads
* ------------------------------------------------------------------------------
XINT vdd 0 inp inn vrefp vrefn vcm vcmi io1
+ p1 p1b p1e p1eb p2 p2b p2e p2eb yp ypb yz yzb yn ynb
+ v1p v1n v1p v1n cm1 cm1 integrator

* The residue's DAC is idle, so W stays near zero. Its fine DAC bits never
* reach V1 and are left out by the bench script.
@RESIDUE@

XRES vdd 0 v1p v1n vrefp vrefn vcm vcmi io2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb 0 vdd 0 vdd 0 vdd
+ 0 0 0 vdd vdd vdd 0 0 0 vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wp wn wp wn cm2 cm2 residue_part

* The flash's ladder, Q1 and coarse comparators, copied from its cell by the
* bench script; the fine comparators load only W, which this bench does not
* read, and hold most of the flash's devices. Decisions go nowhere.
@FLASH@

XFLASH vdd 0 vrefp vrefn vcm vbn v1p v1n wp wn
+ p1 p1b p1e p1eb p2 p2b p2e p2eb sa sb
+ selp selpb selz selzb seln selnb qh qhb ql qlb
+ c0 c1 c2 c0b c1b c2b
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14
+ flash_part

* V1 starts at -0.4 V and W at zero, OTA1's CMFB control at its bias
* reference and OTA2's at its refresh level, as the gain bench finds them.
* With V1 at zero or +50 mV every stepping method of the operating point
* failed at ff_cold.
.param cm_start = @CM_START@
.param cm2_start = @CM2_START@
.ic v(v1p)=0.7 v(v1n)=1.1 v(wp)=0.9 v(wn)=0.9
+ v(xint.sump)=0.6 v(xint.sumn)=0.6 v(xres.sump)=0.6 v(xres.sumn)=0.6
+ v(cm1)={cm_start} v(cm2)={cm2_start}

* The extracted integrator's operating point needs more than the default 100
* DC iterations, as in the noise bench
.option klu itl1=500

.control
set num_threads=1
set filetype=binary
save v(vdd_source) v(vdd) v(p1e) v(p2e) v(v1p) v(v1n) v(inp) v(inn) v(vrefp) v(vrefn)
tran 0.05n @STOP@ 0 @STEP@
write stage1.raw
rusage totiter
.endc
.end
