* ==============================================================================
* amants.spice   MASH 1-1 modulator top level
* ==============================================================================
.subckt amants VDD VSS INP INN VREFP VREFN VCM VCMI IBIAS CLK
+ Y1D1 Y1D0 C2 C1 C0
+ F14 F13 F12 F11 F10 F9 F8 F7 F6 F5 F4 F3 F2 F1 F0
+ P1D

* bias and phases
XBIAS VDD VSS IBIAS IO1 IO2 VBN bias
XCLK VDD VSS CLK P1 P1B P1E P1EB P1D P1DB P2 P2B P2E P2EB SA SB clockgen

* stage 1; the feedback plates and CMFB loop are closed here
XINT VDD VSS INP INN VREFP VREFN VCM VCMI IO1
+ P1 P1B P1E P1EB P2 P2B P2E P2EB YP YPB YZ YZB YN YNB
+ V1P V1N V1P V1N CM1 CM1 integrator

* two-step quantizer
XRES VDD VSS V1P V1N VREFP VREFN VCM VCMI IO2
+ P1 P1B P1E P1EB P2 P2B P2E P2EB YP YPB YZ YZB YN YNB
+ CU0 CU1 CU2 CUB0 CUB1 CUB2 CD0 CD1 CD2 CDB0 CDB1 CDB2
+ FU0 FU1 FU2 FU3 FU4 FU5 FU6 FU7 FU8 FU9 FU10 FU11 FU12 FU13 FU14
+ FUB0 FUB1 FUB2 FUB3 FUB4 FUB5 FUB6 FUB7 FUB8 FUB9 FUB10 FUB11 FUB12 FUB13 FUB14
+ FD0 FD1 FD2 FD3 FD4 FD5 FD6 FD7 FD8 FD9 FD10 FD11 FD12 FD13 FD14
+ FDB0 FDB1 FDB2 FDB3 FDB4 FDB5 FDB6 FDB7 FDB8 FDB9 FDB10 FDB11 FDB12 FDB13 FDB14
+ WP WN WP WN CM2 CM2 residue

XFLASH VDD VSS VREFP VREFN VCM VBN V1P V1N WP WN
+ P1 P1B P1E P1EB P2 P2B P2E P2EB SA SB
+ SELP SELPB SELZ SELZB SELN SELNB H HB L LB
+ C0 C1 C2 C0B C1B C2B
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14
+ FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 FB9 FB10 FB11 FB12 FB13 FB14
+ flash

XLOGIC VDD VSS P1 P1D P2 H HB L LB C0 C1 C2 C0B C1B C2B
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14
+ FB0 FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 FB9 FB10 FB11 FB12 FB13 FB14
+ YP YPB YZ YZB YN YNB SELP SELPB SELZ SELZB SELN SELNB
+ CU0 CU1 CU2 CUB0 CUB1 CUB2 CD0 CD1 CD2 CDB0 CDB1 CDB2
+ FU0 FU1 FU2 FU3 FU4 FU5 FU6 FU7 FU8 FU9 FU10 FU11 FU12 FU13 FU14
+ FUB0 FUB1 FUB2 FUB3 FUB4 FUB5 FUB6 FUB7 FUB8 FUB9 FUB10 FUB11 FUB12 FUB13 FUB14
+ FD0 FD1 FD2 FD3 FD4 FD5 FD6 FD7 FD8 FD9 FD10 FD11 FD12 FD13 FD14
+ FDB0 FDB1 FDB2 FDB3 FDB4 FDB5 FDB6 FDB7 FDB8 FDB9 FDB10 FDB11 FDB12 FDB13 FDB14
+ Y1D1 Y1D0 daclogic
.ends amants
