* ==============================================================================
* ladder.spice   16-segment threshold ladder, 50 mV a tap
* ==============================================================================
.subckt ladder VREFP VREFN VSS TM7 TM6 TM5 TM4 TM3 TM2 TM1 T0 TP1 TP2 TP3 TP4 TP5 TP6 TP7

* 500 ohm a segment, 100 uA at 0.8 V. At 20 uA the kick of the 20 comparators
* as P1 starts left 12 mV on the taps at the end of P1 and 27 mV
* at the coarse strobe; at 100 uA these are 0.16 mV and 3 mV.
XR1  VREFN TM7 VSS sky130_fd_pr__res_high_po_2p85 l=3.13
XR2  TM7 TM6 VSS sky130_fd_pr__res_high_po_2p85 l=3.13
XR3  TM6 TM5 VSS sky130_fd_pr__res_high_po_2p85 l=3.13
XR4  TM5 TM4 VSS sky130_fd_pr__res_high_po_2p85 l=3.13
XR5  TM4 TM3 VSS sky130_fd_pr__res_high_po_2p85 l=3.13
XR6  TM3 TM2 VSS sky130_fd_pr__res_high_po_2p85 l=3.13
XR7  TM2 TM1 VSS sky130_fd_pr__res_high_po_2p85 l=3.13
XR8  TM1 T0  VSS sky130_fd_pr__res_high_po_2p85 l=3.13
XR9  T0  TP1 VSS sky130_fd_pr__res_high_po_2p85 l=3.13
XR10 TP1 TP2 VSS sky130_fd_pr__res_high_po_2p85 l=3.13
XR11 TP2 TP3 VSS sky130_fd_pr__res_high_po_2p85 l=3.13
XR12 TP3 TP4 VSS sky130_fd_pr__res_high_po_2p85 l=3.13
XR13 TP4 TP5 VSS sky130_fd_pr__res_high_po_2p85 l=3.13
XR14 TP5 TP6 VSS sky130_fd_pr__res_high_po_2p85 l=3.13
XR15 TP6 TP7 VSS sky130_fd_pr__res_high_po_2p85 l=3.13
XR16 TP7 VREFP VSS sky130_fd_pr__res_high_po_2p85 l=3.13

.ends
