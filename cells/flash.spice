* ==============================================================================
* flash.spice   Q1, coarse and fine comparators with their ladder
* ==============================================================================
.subckt flash VDD VSS VREFP VREFN VCM VBN V1P V1N WP WN P1 P1B P1E P1EB P2 P2B P2E P2EB SA SB
+ SELP SELPB SELZ SELZB SELN SELNB H HB L LB C0 C1 C2 C0B C1B C2B
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14
+ F0B F1B F2B F3B F4B F5B F6B F7B F8B F9B F10B F11B F12B F13B F14B

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
XLADDER VREFP VREFN VSS TM7 TM6 TM5 TM4 TM3 TM2 TM1 T0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 ladder

* ------------------------------------------------------------------------------
* Q1: thresholds +0.2 V (H) and -0.2 V (L) on V1
* ------------------------------------------------------------------------------
XQ1H VDD VSS TP2 TM2 V1P V1N P1 P1B P1E P1EB P2 P2B SA VCM VBN H HB comparator
XQ1L VDD VSS TM2 TP2 V1P V1N P1 P1B P1E P1EB P2 P2B SA VCM VBN L LB comparator

* ------------------------------------------------------------------------------
* Fine: Fj at (j - 7) x 0.1 V on W
* ------------------------------------------------------------------------------
XF0  VDD VSS TM7 TP7 WP WN P1 P1B P1E P1EB P2 P2B SA VCM VBN F0 F0B comparator
XF1  VDD VSS TM6 TP6 WP WN P1 P1B P1E P1EB P2 P2B SA VCM VBN F1 F1B comparator
XF2  VDD VSS TM5 TP5 WP WN P1 P1B P1E P1EB P2 P2B SA VCM VBN F2 F2B comparator
XF3  VDD VSS TM4 TP4 WP WN P1 P1B P1E P1EB P2 P2B SA VCM VBN F3 F3B comparator
XF4  VDD VSS TM3 TP3 WP WN P1 P1B P1E P1EB P2 P2B SA VCM VBN F4 F4B comparator
XF5  VDD VSS TM2 TP2 WP WN P1 P1B P1E P1EB P2 P2B SA VCM VBN F5 F5B comparator
XF6  VDD VSS TM1 TP1 WP WN P1 P1B P1E P1EB P2 P2B SA VCM VBN F6 F6B comparator
XF7  VDD VSS T0  T0  WP WN P1 P1B P1E P1EB P2 P2B SA VCM VBN F7 F7B comparator
XF8  VDD VSS TP1 TM1 WP WN P1 P1B P1E P1EB P2 P2B SA VCM VBN F8 F8B comparator
XF9  VDD VSS TP2 TM2 WP WN P1 P1B P1E P1EB P2 P2B SA VCM VBN F9 F9B comparator
XF10 VDD VSS TP3 TM3 WP WN P1 P1B P1E P1EB P2 P2B SA VCM VBN F10 F10B comparator
XF11 VDD VSS TP4 TM4 WP WN P1 P1B P1E P1EB P2 P2B SA VCM VBN F11 F11B comparator
XF12 VDD VSS TP5 TM5 WP WN P1 P1B P1E P1EB P2 P2B SA VCM VBN F12 F12B comparator
XF13 VDD VSS TP6 TM6 WP WN P1 P1B P1E P1EB P2 P2B SA VCM VBN F13 F13B comparator
XF14 VDD VSS TP7 TM7 WP WN P1 P1B P1E P1EB P2 P2B SA VCM VBN F14 F14B comparator

* ------------------------------------------------------------------------------
* Coarse: Ck at (k - 1) x 0.1 V + 0.4 V x Y1 on V1
* ------------------------------------------------------------------------------
* V1 is sampled in P2 and the taps follow in P1, so the preamplifier sees
* T - V1. The sides are crossed (A = V1N/V1P, B = N-side/P-side tap) to make
* Ck high when V1 is above its threshold. Tap-select gates are low-Vt, so they
* pass 0.9 V at 1.62 V.

* C0: SELP +0.3 V, SELZ -0.1 V, SELN -0.5 V
XC0PPN TM3 SELP  C0BP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC0PPP TM3 SELPB C0BP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0PZN TP1 SELZ  C0BP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC0PZP TP1 SELZB C0BP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0PNN TP5 SELN  C0BP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC0PNP TP5 SELNB C0BP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0NPN TP3 SELP  C0BN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC0NPP TP3 SELPB C0BN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0NZN TM1 SELZ  C0BN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC0NZP TM1 SELZB C0BN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0NNN TM5 SELN  C0BN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC0NNP TM5 SELNB C0BN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0 VDD VSS V1N V1P C0BP C0BN P2 P2B P2E P2EB P1 P1B SB VCM VBN C0 C0B comparator width_a=4

* C1: SELP +0.4 V, SELZ +0.0 V, SELN -0.4 V
XC1PPN TM4 SELP  C1BP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1PPP TM4 SELPB C1BP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1PZN T0  SELZ  C1BP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1PZP T0  SELZB C1BP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1PNN TP4 SELN  C1BP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1PNP TP4 SELNB C1BP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1NPN TP4 SELP  C1BN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1NPP TP4 SELPB C1BN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1NZN T0  SELZ  C1BN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1NZP T0  SELZB C1BN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1NNN TM4 SELN  C1BN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1NNP TM4 SELNB C1BN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 VDD VSS V1N V1P C1BP C1BN P2 P2B P2E P2EB P1 P1B SB VCM VBN C1 C1B comparator width_a=4

* C2: SELP +0.5 V, SELZ +0.1 V, SELN -0.3 V
XC2PPN TM5 SELP  C2BP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2PPP TM5 SELPB C2BP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2PZN TM1 SELZ  C2BP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2PZP TM1 SELZB C2BP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2PNN TP3 SELN  C2BP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2PNP TP3 SELNB C2BP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2NPN TP5 SELP  C2BN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2NPP TP5 SELPB C2BN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2NZN TP1 SELZ  C2BN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2NZP TP1 SELZB C2BN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2NNN TM3 SELN  C2BN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2NNP TM3 SELNB C2BN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 VDD VSS V1N V1P C2BP C2BN P2 P2B P2E P2EB P1 P1B SB VCM VBN C2 C2B comparator width_a=4

.ends
