Amants stage-2 transfers for the model's fit
* ==============================================================================
* stage2.sp   stage-2 transfers for the model's fit
* ==============================================================================
* Residue integrator with its real clock generator and the flash's fine
* comparators. V1 comes from a source through the source impedance and moves
* in mid-P2, when C1 is off V1. The codes Y1 and C of each transfer and the
* fine code of the one before move after each P2 fall, and reach the DAC pins
* gated by P2 and P1D. W is read as P2E starts to fall, V1 as C1 holds it at
* the P1E fall.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/residue.spice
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
* V1 and the codes, one set a period
* ------------------------------------------------------------------------------
VV1P v1p_source 0 pwl(@V1P_PWL@)
VV1N v1n_source 0 pwl(@V1N_PWL@)
RV1P v1p_source v1p 50
RV1N v1n_source v1n 50
@CODES@

VCLK clk_source 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
RCLK clk_source clk 50
XBIAS vdd 0 ibias io1 io2 vbn bias
XCLK vdd 0 clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb sa sb clockgen

* ------------------------------------------------------------------------------
* Residue integrator and flash
* ------------------------------------------------------------------------------
XRES vdd 0 v1p v1n vrefp vrefn vcm vcmi io2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb yp ypb yz yzb yn ynb
+ cu0 cu1 cu2 cub0 cub1 cub2 cd0 cd1 cd2 cdb0 cdb1 cdb2
+ fu0 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14
+ fub0 fub1 fub2 fub3 fub4 fub5 fub6 fub7 fub8 fub9 fub10 fub11 fub12 fub13 fub14
+ fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 fd8 fd9 fd10 fd11 fd12 fd13 fd14
+ fdb0 fdb1 fdb2 fdb3 fdb4 fdb5 fdb6 fdb7 fdb8 fdb9 fdb10 fdb11 fdb12 fdb13 fdb14
+ wp wn wp wn cm2 cm2 residue

* The flash's ladder and fine comparators, copied from its cell by the bench
* script; Q1 and the coarse comparators only load the V1 source here.
* Decisions go nowhere.
@FLASH@

XFLASH vdd 0 vrefp vrefn vcm vbn v1p v1n wp wn
+ p1 p1b p1e p1eb p2 p2b p2e p2eb sa sb
+ 0 vdd 0 vdd 0 vdd qh qhb ql qlb
+ qc0 qc1 qc2 qc0b qc1b qc2b
+ qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qf13 qf14
+ qfb0 qfb1 qfb2 qfb3 qfb4 qfb5 qfb6 qfb7 qfb8 qfb9 qfb10 qfb11 qfb12 qfb13 qfb14
+ flash_part

* W starts at zero, the CMFB control at OTA2's refresh level, as the gain
* bench finds it
.param cm_start = @CM_START@
.ic v(wp)=0.9 v(wn)=0.9 v(xres.sump)=0.6 v(xres.sumn)=0.6 v(cm2)={cm_start}

* A 1 Tohm shunt on every node gives the CMFB control, which P2 leaves on
* capacitors alone, a DC path: at ff_cold the transient stopped at 4.3 ns
* with a time step too small without it. It draws under a picoampere, which
* moves OTA2's common mode by under a microvolt.
.option klu rshunt=1e12

.control
set num_threads=1
set filetype=binary
save v(vdd_source) v(vdd) v(p1e) v(p2e) v(v1p) v(v1n) v(wp) v(wn) v(vrefp) v(vrefn)
tran 0.05n @STOP@ 0 @STEP@
write stage2.raw
rusage totiter
.endc
.end
