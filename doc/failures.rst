===========================
Amants design failures
===========================

Each failure met while designing the blocks is kept here with its cause and
its fix, in the order it was met.

1. OTA and bias
===============

1.1 Cascode gate voltages wrong
-------------------------------
The first cascode bias diodes (nfet w=0.42 l=2, lvt pfet w=1 l=2) gave a
1.27 V NMOS cascode gate and 1.24 V of source-gate voltage on the PMOS one,
because narrow long devices of the kit need far more gate drive than a
square-law estimate gives. Both were resized from a diode-voltage run at every
corner.

1.2 PMOS current sources in triode
----------------------------------
The top sources and their reference sat at 0.19 V across them against a
0.31 V saturation voltage, so the tail gave 475 µA instead of 360 µA, the
output common mode sat 74 mV high and the gain was 47 dB. The PMOS sources
were widened to half the current density.

1.3 Folded-cascode gain too low
-------------------------------
lvt input devices with an Early voltage of 1 to 3 V and l = 0.5 bottom sources
set the conductance at the folding node, and the gain was 47 dB. Input
cascodes with grounded gates, l = 1 NMOS cascodes and wider PMOS devices
brought it to 60 dB. The rest of the 66 dB target is still open (see the
pending list).

1.4 OTA stuck off after a supply ramp
-------------------------------------
The NMOS cascode bias is made by a PMOS branch whose NMOS sink is itself
cascoded by that bias, so zero current was a stable state and a ramped supply
left the OTA at 2 nA while the operating point found the right solution. An
NMOS follower from VDD to the cascode bias, gated by IREF, lifts it while the
OTA is off and turns off once it is biased.

1.5 Output common mode 207 mV high at ss_cold
---------------------------------------------
NMOS-only CMFB switches passing about 0.83 V with a 1.62 V gate barely turned
on, so the refresh capacitors never charged. They are transmission gates now.

1.6 CMFB operating point pulled by leakage in a testbench
---------------------------------------------------------
A 1e12 ohm DC path to CMO let picoampere junction leakage pull CMO to 0.39 V
in the loop testbench. The bench's DC path is 1e8 ohm, far below the loop's
crossover in effect.

1.7 Output common mode 22 mV high after a larger tail
-----------------------------------------------------
Raising the tail to 680 µA for OTA2's crossover left the bottom sources at
195 µA a side against the 420 µA they must sink, so the CMFB drove its control
far from the bias reference. The bottom sources were resized to 208 µA in each
of their two parts.

1.8 Gain held down by low-Vt top sources
----------------------------------------
The lvt PMOS top sources have gm/gds of 8 to 27 at 0.2 to 0.4 V across them,
and the narrow input cascodes sat near triode at ss_hot. Regular-Vt top
sources, wider input cascodes and a lower folding node gave 66.8 to 67 dB at
tt and ss_hot.

1.9 Phase margin of OTA1 lowered by a faster OTA2
-------------------------------------------------
Raising gm for OTA2's crossover took OTA1's crossover to 200 to 285 MHz while
the folding-node pole stayed, and its margin fell from 67° to 62 to 64°. This
still meets the 60° row and is kept.

2. Clock generator, DAC logic and bootstrap
===========================================

2.1 Drivers paralleled with m
-----------------------------
An ``m=4`` on a kit standard-cell instance stopped ngspice with "Undefined
parameter [m]", because the kit's cells take no parameters. Parallel drivers
are separate instances.

2.2 SB inverted
---------------
SB was low during P2 because the NAND output, which already has SB's polarity,
went through three inversions. It goes through two.

2.3 SA rose before P2 fell
--------------------------
Taken from P2B's lightly loaded pre-driver, SA rose 68 ps before the loaded P2
fell. SA is buffered from the loaded P2B output itself.

2.4 P1E lead spread over corners
--------------------------------
A clkdlybuf4s50 delay gave a lead of 0.40 to 0.88 ns over corners. A
dlygate4sd3 with a dlygate4sd1 gives 0.38 to 0.63 ns.

2.5 Y drives slow
-----------------
nand2_2 and inv_2 into 100 fF put YP 0.92 ns after the P2 rise and 0.61 ns off
YPB. The Y group uses nand_4 and inv_4.

2.6 Clock generator too costly to simulate
------------------------------------------
The first clock generator held 1,388 MOSFETs: drivers sized for 1 pF and a
chain of 31 delay cells for SB. Each cell of the chain switches at its own
instant, and the transient took small steps through every one, so a 60 ns run
took two minutes and the whole modulator ran at several minutes a period. The
loads are about 0.25 pF, so one inv_4 drives each phase, and P1D and SB are
timed by one poly-resistor and MIM RC each, emptied in P2. The generator now
holds 45 cells and the same bench runs in 8 s.
