* ==============================================================================
* daclogic.spice   phase-gated DAC switch drives and Y1 register
* ==============================================================================

.subckt daclogic VDD VSS P1 P1D P2 H HB L LB C0 C1 C2 C0B C1B C2B F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10
+ F11 F12 F13 F14 F0B F1B F2B F3B F4B F5B F6B F7B F8B F9B F10B F11B F12B F13B F14B YP YPB YZ YZB YN
+ YNB SELP SELPB SELZ SELZB SELN SELNB CU0 CU1 CU2 CUB0 CUB1 CUB2 CD0 CD1 CD2 CDB0 CDB1 CDB2 FU0 FU1
+ FU2 FU3 FU4 FU5 FU6 FU7 FU8 FU9 FU10 FU11 FU12 FU13 FU14 FUB0 FUB1 FUB2 FUB3 FUB4 FUB5 FUB6 FUB7
+ FUB8 FUB9 FUB10 FUB11 FUB12 FUB13 FUB14 FD0 FD1 FD2 FD3 FD4 FD5 FD6 FD7 FD8 FD9 FD10 FD11 FD12
+ FD13 FD14 FDB0 FDB1 FDB2 FDB3 FDB4 FDB5 FDB6 FDB7 FDB8 FDB9 FDB10 FDB11 FDB12 FDB13 FDB14 Y1D1
+ Y1D0

* Y1 DAC, stage 1 and stage 2, P2, about 6 switch gates each. The kit's nand_4
* and inv_4 are written out with each set of parallel fingers as one instance
* of m = 4, because the long runs load every instance.
XypbN1  YPB    P2     ypb_1  VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XypbN2  ypb_1  H      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XypbP1  YPB    P2     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XypbP2  YPB    H      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XypN    YP     YPB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XypP    YP     YPB    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The zero code is decoded from Q1's held outputs ahead of P2, so its drive
* has one series gate like the others. Its NAND is twice as strong, because
* it drives the wide VCM gates of both DACs directly.
Xzb     HB L   VSS VSS VDD VDD zb                sky130_fd_sc_hd__nand2_1
Xz      zb     VSS VSS VDD VDD z                 sky130_fd_sc_hd__inv_1
XyzbN1  YZB    P2     yzb_1  VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=8 mult=8 ad=0.19 as=0.19 pd=1.88 ps=1.88
XyzbN2  yzb_1  z      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=8 mult=8 ad=0.19 as=0.19 pd=1.88 ps=1.88
XyzbP1  YZB    P2     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XyzbP2  YZB    z      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XyzN    YZ     YZB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XyzP    YZ     YZB    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

XynbN1  YNB    P2     ynb_1  VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XynbN2  ynb_1  LB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XynbP1  YNB    P2     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XynbP2  YNB    LB     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XynN    YN     YNB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=4 mult=4 ad=0.19 as=0.19 pd=1.88 ps=1.88
XynP    YN     YNB    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* coarse tap selection, P1, the kit's nand_2 and inv_2 written out
XspbN1  SELPB  P1     spb_1  VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=2 mult=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
XspbN2  spb_1  H      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=2 mult=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
XspbP1  SELPB  P1     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XspbP2  SELPB  H      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XspN    SELP   SELPB  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=2 mult=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
XspP    SELP   SELPB  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

XszbN1  SELZB  P1     szb_1  VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=2 mult=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
XszbN2  szb_1  HB     szb_2  VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=2 mult=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
XszbN3  szb_2  L      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=2 mult=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
XszbP1  SELZB  P1     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XszbP2  SELZB  HB     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XszbP3  SELZB  L      VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XszN    SELZ   SELZB  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=2 mult=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
XszP    SELZ   SELZB  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

XsnbN1  SELNB  P1     snb_1  VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=2 mult=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
XsnbN2  snb_1  LB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=2 mult=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
XsnbP1  SELNB  P1     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XsnbP2  SELNB  LB     VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XsnN    SELN   SELNB  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 m=2 mult=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
XsnP    SELN   SELNB  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* coarse DAC, P2
Xcu0b P2 C0        VSS VSS VDD VDD CUB0      sky130_fd_sc_hd__nand2_1   $ one 1 um switch a side
Xcu0  CUB0         VSS VSS VDD VDD CU0       sky130_fd_sc_hd__inv_1
Xcd0b P2 C0B       VSS VSS VDD VDD CDB0      sky130_fd_sc_hd__nand2_1
Xcd0  CDB0         VSS VSS VDD VDD CD0       sky130_fd_sc_hd__inv_1
Xcu1b P2 C1        VSS VSS VDD VDD CUB1      sky130_fd_sc_hd__nand2_1
Xcu1  CUB1         VSS VSS VDD VDD CU1       sky130_fd_sc_hd__inv_1
Xcd1b P2 C1B       VSS VSS VDD VDD CDB1      sky130_fd_sc_hd__nand2_1
Xcd1  CDB1         VSS VSS VDD VDD CD1       sky130_fd_sc_hd__inv_1
Xcu2b P2 C2        VSS VSS VDD VDD CUB2      sky130_fd_sc_hd__nand2_1
Xcu2  CUB2         VSS VSS VDD VDD CU2       sky130_fd_sc_hd__inv_1
Xcd2b P2 C2B       VSS VSS VDD VDD CDB2      sky130_fd_sc_hd__nand2_1
Xcd2  CDB2         VSS VSS VDD VDD CD2       sky130_fd_sc_hd__inv_1

* fine DAC, P1D
Xfu0b P1D F0       VSS VSS VDD VDD FUB0      sky130_fd_sc_hd__nand2_1
Xfu0  FUB0         VSS VSS VDD VDD FU0       sky130_fd_sc_hd__inv_1
Xfd0b P1D F0B      VSS VSS VDD VDD FDB0      sky130_fd_sc_hd__nand2_1
Xfd0  FDB0         VSS VSS VDD VDD FD0       sky130_fd_sc_hd__inv_1
Xfu1b P1D F1       VSS VSS VDD VDD FUB1      sky130_fd_sc_hd__nand2_1
Xfu1  FUB1         VSS VSS VDD VDD FU1       sky130_fd_sc_hd__inv_1
Xfd1b P1D F1B      VSS VSS VDD VDD FDB1      sky130_fd_sc_hd__nand2_1
Xfd1  FDB1         VSS VSS VDD VDD FD1       sky130_fd_sc_hd__inv_1
Xfu2b P1D F2       VSS VSS VDD VDD FUB2      sky130_fd_sc_hd__nand2_1
Xfu2  FUB2         VSS VSS VDD VDD FU2       sky130_fd_sc_hd__inv_1
Xfd2b P1D F2B      VSS VSS VDD VDD FDB2      sky130_fd_sc_hd__nand2_1
Xfd2  FDB2         VSS VSS VDD VDD FD2       sky130_fd_sc_hd__inv_1
Xfu3b P1D F3       VSS VSS VDD VDD FUB3      sky130_fd_sc_hd__nand2_1
Xfu3  FUB3         VSS VSS VDD VDD FU3       sky130_fd_sc_hd__inv_1
Xfd3b P1D F3B      VSS VSS VDD VDD FDB3      sky130_fd_sc_hd__nand2_1
Xfd3  FDB3         VSS VSS VDD VDD FD3       sky130_fd_sc_hd__inv_1
Xfu4b P1D F4       VSS VSS VDD VDD FUB4      sky130_fd_sc_hd__nand2_1
Xfu4  FUB4         VSS VSS VDD VDD FU4       sky130_fd_sc_hd__inv_1
Xfd4b P1D F4B      VSS VSS VDD VDD FDB4      sky130_fd_sc_hd__nand2_1
Xfd4  FDB4         VSS VSS VDD VDD FD4       sky130_fd_sc_hd__inv_1
Xfu5b P1D F5       VSS VSS VDD VDD FUB5      sky130_fd_sc_hd__nand2_1
Xfu5  FUB5         VSS VSS VDD VDD FU5       sky130_fd_sc_hd__inv_1
Xfd5b P1D F5B      VSS VSS VDD VDD FDB5      sky130_fd_sc_hd__nand2_1
Xfd5  FDB5         VSS VSS VDD VDD FD5       sky130_fd_sc_hd__inv_1
Xfu6b P1D F6       VSS VSS VDD VDD FUB6      sky130_fd_sc_hd__nand2_1
Xfu6  FUB6         VSS VSS VDD VDD FU6       sky130_fd_sc_hd__inv_1
Xfd6b P1D F6B      VSS VSS VDD VDD FDB6      sky130_fd_sc_hd__nand2_1
Xfd6  FDB6         VSS VSS VDD VDD FD6       sky130_fd_sc_hd__inv_1
Xfu7b P1D F7       VSS VSS VDD VDD FUB7      sky130_fd_sc_hd__nand2_1
Xfu7  FUB7         VSS VSS VDD VDD FU7       sky130_fd_sc_hd__inv_1
Xfd7b P1D F7B      VSS VSS VDD VDD FDB7      sky130_fd_sc_hd__nand2_1
Xfd7  FDB7         VSS VSS VDD VDD FD7       sky130_fd_sc_hd__inv_1
Xfu8b P1D F8       VSS VSS VDD VDD FUB8      sky130_fd_sc_hd__nand2_1
Xfu8  FUB8         VSS VSS VDD VDD FU8       sky130_fd_sc_hd__inv_1
Xfd8b P1D F8B      VSS VSS VDD VDD FDB8      sky130_fd_sc_hd__nand2_1
Xfd8  FDB8         VSS VSS VDD VDD FD8       sky130_fd_sc_hd__inv_1
Xfu9b P1D F9       VSS VSS VDD VDD FUB9      sky130_fd_sc_hd__nand2_1
Xfu9  FUB9         VSS VSS VDD VDD FU9       sky130_fd_sc_hd__inv_1
Xfd9b P1D F9B      VSS VSS VDD VDD FDB9      sky130_fd_sc_hd__nand2_1
Xfd9  FDB9         VSS VSS VDD VDD FD9       sky130_fd_sc_hd__inv_1
Xfu10b P1D F10      VSS VSS VDD VDD FUB10    sky130_fd_sc_hd__nand2_1
Xfu10  FUB10        VSS VSS VDD VDD FU10     sky130_fd_sc_hd__inv_1
Xfd10b P1D F10B     VSS VSS VDD VDD FDB10    sky130_fd_sc_hd__nand2_1
Xfd10  FDB10        VSS VSS VDD VDD FD10     sky130_fd_sc_hd__inv_1
Xfu11b P1D F11      VSS VSS VDD VDD FUB11    sky130_fd_sc_hd__nand2_1
Xfu11  FUB11        VSS VSS VDD VDD FU11     sky130_fd_sc_hd__inv_1
Xfd11b P1D F11B     VSS VSS VDD VDD FDB11    sky130_fd_sc_hd__nand2_1
Xfd11  FDB11        VSS VSS VDD VDD FD11     sky130_fd_sc_hd__inv_1
Xfu12b P1D F12      VSS VSS VDD VDD FUB12    sky130_fd_sc_hd__nand2_1
Xfu12  FUB12        VSS VSS VDD VDD FU12     sky130_fd_sc_hd__inv_1
Xfd12b P1D F12B     VSS VSS VDD VDD FDB12    sky130_fd_sc_hd__nand2_1
Xfd12  FDB12        VSS VSS VDD VDD FD12     sky130_fd_sc_hd__inv_1
Xfu13b P1D F13      VSS VSS VDD VDD FUB13    sky130_fd_sc_hd__nand2_1
Xfu13  FUB13        VSS VSS VDD VDD FU13     sky130_fd_sc_hd__inv_1
Xfd13b P1D F13B     VSS VSS VDD VDD FDB13    sky130_fd_sc_hd__nand2_1
Xfd13  FDB13        VSS VSS VDD VDD FD13     sky130_fd_sc_hd__inv_1
Xfu14b P1D F14      VSS VSS VDD VDD FUB14    sky130_fd_sc_hd__nand2_1
Xfu14  FUB14        VSS VSS VDD VDD FU14     sky130_fd_sc_hd__inv_1
Xfd14b P1D F14B     VSS VSS VDD VDD FDB14    sky130_fd_sc_hd__nand2_1
Xfd14  FDB14        VSS VSS VDD VDD FD14     sky130_fd_sc_hd__inv_1

* Y1 held from the P2 rise, to line up with C and F
Xy1d1 P2 H  VSS VSS VDD VDD Y1D1             sky130_fd_sc_hd__dfxtp_1
Xy1d0 P2 L  VSS VSS VDD VDD Y1D0             sky130_fd_sc_hd__dfxtp_1

.ends daclogic
