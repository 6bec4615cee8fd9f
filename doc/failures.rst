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
brought it to 60 dB, and the second cut reached 66 dB (see 1.8).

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
in the loop testbench. The bench's DC path is 1e8 ohm, whose corner with the
sense capacitors lies far below the loop's crossover.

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

1.10 OTA1 slew-limited into its output load
-------------------------------------------
The output branches carried 80 µA a side into the 1 pF added for the P1
margin, so a full-scale step slewed for about 12 ns of the phase. OTA1 got
200 µA output branches (tail 800 µA, bottom sources 500 µA fixed and 100 µA
under CMFB), and the settling error fell from 0.12 % to 0.010 % at tt.

1.11 CMFB gates too large
-------------------------
With half of the bottom sources under CMFB (w=4 l=2 m=50) the CMFB control
carried 4.6 pF, and the output common mode drifted from 0.9 V to 0.6 V within
24 ns. The CMFB share is a quarter of the bottom current, with 8 by 8 µm sense
and refresh capacitors.

1.12 Settling tail from the integrator switches
-----------------------------------------------
A 3 ns tail at ss_cold came from the top-plate and DAC switches of Cs (8 µm
and 5 µm). They are three times wider, and a scratch run at ss_cold went from
0.049 % to 0.008 %. A smaller tail from the comparators' V1 sampling switches
is left, hidden by the output load.

1.13 Noise up with the faster OTA1
----------------------------------
A smaller output load and the 200 µA branches raised the in-band noise to
91.6 µV at tt and 103.6 µV at ff_cold (85 °C). A tail of 800 µA with a wider
input pair, l=2 top sources and a 1 pF load brought it to 89.4 µV at ff_cold, and the
1.5 pF load of 4.7 to 81.8 µV.

1.14 Start-up slower than its window
------------------------------------
At ss_cold the cascode-bias follower could not lift VBNC while IREF charged
10 to 20 pF of bottom-source gates, and both common modes needed 3.70 µs. A
low-Vt follower gave 2.95 µs, and equal refresh capacitors 2.92 µs. A start-up
injector on VBNC was added next. Its first form stayed on in steady state,
because one gate sat at VDD and a regular-Vt device did not turn off, so 16 to
48 µA went into VBNC and OTA1's gain fell to 36 to 69 dB; its gates are now on
IREF and the device is low-Vt. The bias then started in time, but OTA1's
output common mode rested 14 to 21 mV from VCM, so the 20 mV window was
reached late: 3.98 µs at tt, 3.21 µs at ss_hot and 3.26 µs at ss_cold, and
never at ff_cold.

OTA1's tail has no cascode, so with its drain 0.31 V (ss_cold) to 0.80 V
(ff_cold) from VDD against 0.27 to 0.36 V on its reference it carries 1.4 to
10.9 % more than its ratio. Each side's CMFB part must then sink 0 to 41 µA
more, which moves CMI up to 21 mV from IREF and the outputs as far from VCM.
The error follows VDD, so re-ratioing the fixed sources alone (m=130) only
shifted the spread (-13.3 to +10.6 mV). A third of the bottom current under
CMFB narrowed it to -6.4 to +5.6 mV but left OTA1 no faster (2.38 µs at
ss_cold), and doubling the refresh capacitors gave nothing (2.43 µs), because
the minimum CMFB switches passing 0.73 V were nearly off at ss_cold, so a
refresh moved only a sixth of its charge. With 40 % under CMFB (fixed m=92,
CMFB m=62), low-Vt switches (NMOS 1 µm, PMOS 2 µm) and 267 fF refresh
capacitors, OTA1 rests within 6 mV of VCM and enters the window 1.63 to
1.78 µs after the ramp starts at the four corners.

The row is still missed, now on OTA2: its output common mode sits at VDD
from about 1.2 to 2.5 µs, because its CMFB control starts at 0.03 to 0.16 V
and its 55 fF refresh capacitors lift it 20 to 25 mV a cycle against the
gates of its CMFB devices, and at ff_cold it rests 15 mV off with ripple up
to 23 mV. It has the same minimum CMFB switches. Its CMFB gates hold about
10 pF against 55 fF sense and refresh capacitors. Refresh capacitors of
440 fF with low-Vt switches as in OTA1 gave 2.75 µs at tt but 3.31 µs at
ss_cold, where OTA2 then rested 26 to 31 mV below VCM; 440 fF with the
minimum switches left it 43 to 53 mV off, and 220 fF with low-Vt switches
gave 3.70 µs at tt and 3.96 µs at ss_cold. None is kept.

The start-up bench then read the last entry into the window and never checked
that the common modes stayed inside it, and it loaded W with a fixed 200 fF.
It now samples both common modes 2 ns before each P1 and each P2 fall, with
W and V1 loaded by the 20 comparator input networks on their own phases, and
prints the time after which every sample stays within 20 mV to the end of a
3.5 µs run, or the run's length where none does. On the committed OTA2 it
reads 3.15 to 3.50 µs, and at ff_cold W's common mode ends 20.9 mV off.

A first redesign of OTA2's common-mode loop met the row at every corner
(1.65 to 1.85 µs, signoff sim runs of 2026-12-22) but was kept out, because
it was judged with the estimated wire loads of 'OTA2 too slow under its
estimated loads' and with the OTA of that time the model then missed 64 dB
at ss_hot; its work was lost with its session and was built again as
follows.

- The CMFB sources are 2 x 48 fingers of w = 4, l = 0.5, so the control
  carries about 1.2 pF instead of 10 pF and a 55 fF refresh moves it by a
  tenth of its error. Short gates do not track IREF over the corners, so a
  1/40 copy of one half of the amplifier, its CMFB source closed as a diode
  through the NMOS cascode, gives the refresh level VCMR.
- The copy's input devices first sat on INP and INN. At power-up the
  summing nodes rose, the copy lost its input current, VCMR fell to ground
  at every refresh and the common mode swung between the rails for 0.8 µs.
  They sit on VCMI, through a new port.
- With 1 µm NMOS on the refresh capacitors' inner plates, W's common mode
  rested 33 mV above VCM at ff_cold with the control 1 mV from VCMR: the
  charge a switch leaves on a floating plate each cycle moves the rest by
  q / 2 Cr. Minimum low-Vt gates, each with a PMOS for the opposite charge,
  leave 14 to 15 mV there; outer switches of 2 µm in place of 6 µm, a PMOS
  of equal area to the NMOS, and refresh capacitors of 110 and 165 fF
  (23 and 43 mV off at ss_cold) did no better.
- A power-up preset, two NMOS in series gated by OUTP and OUTN, lifting the
  control from VDD while both outputs sat high, gained 50 ns at ss_cold. The
  same pair joining the control to VCMR gained 200 ns, but against the ideal
  1e8-ohm common-mode loop of the gain and stability benches it made a
  second operating point with W at VDD (ff_cold) and no CMFB crossing. A
  1 pF hold capacitor on VCMR lost 100 ns, and an NMOS clamping the
  control to VCMR less a threshold gained nothing. None is kept.
- At ss_cold OTA2's bias did not start until IREF reached about 0.7 V,
  1.2 µs into the run, and the cascode bias VBNC, which holds the l = 2
  NMOS cascodes' 4 pF of gates, then took until 2.35 µs with the common
  modes outside the window. Doubling VBNC's branch to 20 µA brings the row
  to 1.80, 1.90, 2.00 and 1.80 µs at tt, ss_hot, ss_cold and ff_cold
  (signoff sim runs of 2026-12-22), every margin kept.

Tried and dropped on the way before: a kick on OTA2's tail gate (the bias
latched with IREF at 1.44 V), refresh capacitors twice the sense capacitors
(P1 CMFB margin 57.9° at ss_cold), and sense and refresh capacitors of 110
and 165 fF (no better). The model decks start OTA2's CMFB control at VCMR
as the gain bench reads it, and its stage-2 block run carries a 1 Tohm
shunt on every node, without which it stopped at ff_cold with a time step
too small.

1.15 OTA2 slower at twice OTA1's size
-------------------------------------
Doubling OTA2 doubled the drain capacitance at the folding nodes, and its P2
crossover fell to 34.6 MHz. PMOS cascodes of l=1 restored it. At ss_hot with W
at 0.46 V, a high VBNC left the NMOS cascodes near triode and the gain at
60 dB; OTA2's own cascode diode (XMN2, 0.7/1.5) restores 66.4 dB.

1.16 Stage-2 transfer short of its 0.5 % (open)
-----------------------------------------------
The transfer bench first read +0.88 % at tt because the 5 Ω reference sources
drop 0.125 % of VREF under the ladder current. The bench now takes VREF as
measured. What is left is static: OTA2's gain at the W swing, about 66 dB at
ss_hot, with a feedback factor near 0.07 leaves about 0.7 %. OTA2 at 1.1 mA
gave 1.67 % at ss_hot, at 1.6 mA 1.07 %, and with the comparator switches
four times wider 1.21 %. The loads added for the P1 margins (see 4.7) gave
0.63 % at tt, 1.51 % at ss_hot, 0.89 % at ss_cold and 0.38 % at ff_cold, and
with OTA2's P1 load moved onto W (see 1.18) it reads 0.60, 1.41, 0.86 and
0.36 %. More gain at the swing, or a larger feedback factor in P2, is needed.
With the estimated wire and plate loads and the OTA2 sized for them ('OTA2
too slow under its estimated loads') it reads 0.60, 1.35, 1.44 and 0.74 %
(signoff sim runs of 2026-12-22).

1.17 OTA1 gain falls at large swing
-----------------------------------
OTA1's gain is 50 dB at V1 = 0.6 V differential at ss_hot and 63 dB at 0.4 V,
against 69.5 dB at rest. V1 stays within ±0.6 V at full scale, so this is a
distortion the model must take from the extracted integrator.

1.18 OTA2's offset multiplied by the fine-DAC top load (open)
-------------------------------------------------------------
With mismatch, the transfer bench read 1.8 to 43 % over 20 samples at a
crossing corner (ss, -40 °C, 1.62 V, nominal passives), against 0.65 % for the
nominal circuit there. OTA2's offset holds its summing node away from VCMI,
and every cycle C1 (in P2) and the fine-DAC tops with their 1 pF load (in P1)
are reset to VCMI and dumped onto that node, so each transfer added about
18.6 times the offset to W (measured with a 2 mV source in series with the
input at tt). A constant added to every transfer leaves the output as DC
through the recombination's (1 - 1/z), but it shifts W and eats the fine
range that absorbs comparator offsets.

Without the 1 pF the P1 margin fell to 41.4° at tt. A capacitor between WP
and WN through low-Vt transmission gates in P1 gave 64.0° (0.25 pF) and 77.2°
(0.5 pF) at tt, but only 57.1° at ss_cold with 0.35 pF, where gates passing
0.9 V at 1.62 V are weak. A capacitor a side with its bottom plate switched to
VSS in P1 through a 4 µm NMOS needed 1 pF for 66.6° at ss_cold. Through a
1 µm switch, whose resistance puts a zero near the crossover, 0.7 pF met every
margin, but with the fixed 0.15 pF kept on W the transfer slowed to 1.59 % at
ss_hot. Now W carries 0.85 pF a side in P1 alone, through the 1 µm switch,
with its bottom plate floating in P2 and no fixed load. The multiplication is
C1/Cf plus the fine DAC, 9.05 instead of 18.6, and the 20 samples at tt read
0.24 to 3.17 %, 16 of them over 0.5 %. A larger input pair would lower the
offset by only the square root of its area and add gate capacitance that
lowers the feedback factor in P2 (see 1.16). Storing the offset needs a phase
in which OTA2 is free, and OTA2 works in both, so it would need the fine DAC
moved into P2 and new phases from the clock generator. The row stays open.

1.19 Mismatch of multiplied devices drawn for one finger
--------------------------------------------------------
The kit's models scale each device's threshold and MIM mismatch by the square
root of w*l*mult and never read m, so an instance with m alone drew the
mismatch of one finger. OTA2's input pair (m=48) showed an offset sigma of
9.46 mV, against 1.35 mV with mult repeating m, in a DC bench of 40 seeds at
tt. Every multiplied device of OTA2, and every joined instance of the drawn
integrator's extraction, now repeats m as mult. OTA1's schematic is judged
by LVS against its layout and has no mismatch bench, so it keeps m alone.

1.20 OTA2 too slow under its estimated loads
--------------------------------------------
OTA2 and the residue integrator carried no wire loads. Scaled from the drawn
OTA1's extraction (folding nodes 500 fF, outputs 330 fF, tail 655 fF, the
summing nodes 230 fF and C1's top plates 125 to 200 fF), they lower OTA2's
P2 feedback factor to about 0.05 and its P2 crossover to about 40 MHz at
ss_hot, and the transfer error at ss_hot rose from 1.41 to 2.65 %. The
residue's summing-node and top-plate loads take the larger share (1.49 %
with OTA2's loads alone, 1.69 % with the residue's alone). The model's
stage-2 fit then gave a transfer 3.85 % short at ss_hot and its SNDR fell
to 63.3 dB. A 2 mA tail gave 2.04 % (ss_hot) and 1.90 % (ss_cold) and
64.59 dB at ss_hot, and 32 or 64 input fingers in place of 48 did no better
(3.21 and 2.59 %), because the input pair's gates are already most of the
summing node. A floating 40 fF between the two summing nodes stopped the
stage-2 block run at ss_hot with a time step too small, and was taken to
ground.

The loads are now in the netlist, with an OTA2 sized for them: the tail is
2 mA at l = 0.5 (half the gate and drain area of l = 1 per finger), the input
pair 64 fingers at 1 mA a side, the fixed bottom sources 930 µA, and the
NMOS cascodes l = 2 with 28 fingers for the gain at the W swing (with l = 1,
1.6 mA and the loads the transfer read 2.65 % at ss_hot; l = 3 cost the P1
margin at ss_cold). Bottom sources of l = 1 (3.8 %) and top sources of
300 µA did worse. With the common-mode loop of 'Start-up slower than its
window', the signoff sim runs of 2026-12-22 read a transfer of 0.60, 1.35,
1.44 and 0.74 % at tt, ss_hot, ss_cold and ff_cold, a model SNDR of 65.39,
64.93, 64.34 and 65.06 dB, and a whole-run residue of 0.53, 0.63, 0.96 and
0.54 LSB, with OTA2's margins 66.9 to 71.8°. The residue row is met at
ss_cold with 4 % to spare, short of the 0.8 LSB the review asked as a design
target, and power at tt rose from 8.25 to 9.65 mW against 10 mW.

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

2.7 Switch HD3 read at the simulator's floor
--------------------------------------------
The input-switch bench read -73.3 dBc at ff_cold once the bootstrap lost its
estimated loads, against -98 dBc before. The residue of the sine fit was a
staircase of about 0.2 mV on the sampled charge, the size of ngspice's
default relative tolerance on a 1 V node, so the figure was the simulator's
and not the switch's. The bench runs at reltol = 1e-5 and vntol = 1e-8, as
the comparator bench does (see 3.5).

2.8 Delay chains too costly in the whole run
--------------------------------------------
Profiled over 32 periods of the whole modulator, the device loading took
three quarters of the run, and the clock generator's delay cells (four
switching nodes each, chained three deep for each gap and two deep for each
lead) and the kit's drivers (four fingers, each an instance) were loaded at
every iteration. Each gap and lead is now one poly-resistor and MIM ramp
squared by one inverter, and the drivers are the kit's inv_4, nand_4 and
nand_2 written out with their fingers as one instance of m = 4. The clock
generator went from 236 to 90 MOSFETs and the DAC logic from 384 to 304, and
the run's transient took 251 instead of 394 CPU-s at ss_hot and 397 instead
of 529 at ff_cold, on the same machine and load. A single 4 µm driver device
falls in another model bin and rose 45 % slower at ff_cold, so the fingers
stay 1 µm wide. The first ramps were too long (a 1.6 ns lead and a 3.1 ns gap
at ss_hot), because the poly and MIM spread about 2:1 over corners like the
delay cells they replaced, and a ramp hung on P1E's pre-driver put P1E
behind P1, so the lead ramp has an inverter of its own.

3. Comparator, ladder and flash
===============================

3.1 Hysteresis from the SR latch
--------------------------------
With a NAND latch straight on the StrongARM outputs, Q stayed at 1 even 6 mV
below the trip point, because the held state loaded the two outputs unequally.
Inverters now buffer both outputs into the latch, so the load no longer
depends on Q.

3.2 Switches off at ss_cold
---------------------------
At 1.62 V and -40 °C a regular-Vt transmission gate passing 0.9 V measured
about 1 MΩ, so the top plates never reset and decisions took the wrong sign.
Every comparator switch is low-Vt.

3.3 Charge from the tracking switches
-------------------------------------
The tracking switches open as the latch fires, and their signal-dependent
charge lands on the floating gates, which gave about -6 mV of offset at
+0.7 V. Shrinking them halved it; the rest compresses the fine thresholds by
about 1 %, well inside the range that the fine flash absorbs.

3.4 Offset sigma of 7 mV at ff_cold
-----------------------------------
The 2/0.3 StrongARM pair and the 8/0.5 preamplifier pair set the offset.
Enlarging them to 6/1 and 16/0.5 brought it to 4.8 mV.

3.5 Decision not monotonic in the comparator bench
--------------------------------------------------
At ngspice's default tolerances the floating 0.9 V gates carried about 1 mV of
numerical error, and the decision was not monotonic near the trip point. The
bench runs at reltol = 1e-5 and vntol = 1e-8.

3.6 Ladder too weak for the comparator kick
-------------------------------------------
At 20 µA the charge kick of 20 comparators at the start of P1 left 12 mV on the
taps at the end of P1 and 27 mV at the coarse strobe, and a ramp gave five
coarse errors. 500 ohm segments (100 µA) leave 0.16 mV and 3 mV, with no
errors.

3.7 Comparator bench blind beyond 64 mV
---------------------------------------
The offset search first spanned ±64 mV. A comparator with a larger offset
read as -63.9 mV and the decision-time measure then failed. The search spans
±200 mV.

4. Assemblies
=============

4.1 CMFB control undefined at the start of a transient
------------------------------------------------------
The CMFB control holds its level on capacitors, so the operating point left it
at 0.9 V instead of the bias reference near 0.72 V. The outputs fell to 0.1 V
and took most of a microsecond to recover, and the first whole-modulator run
gave bubbled fine codes. The transient benches start the control at the
bias reference, read from an operating point.

4.2 OTA1 and OTA2 margins low in P1
-----------------------------------
With their real loads, OTA1 crossed at 618 MHz with 41° in P1, where C1 sits
behind its sampling switches, and OTA2 at 411 MHz with 56° in the fine-DAC
phase, where its feedback factor is near 0.5 and no comparator loads W. OTA1
got 1 pF a side on its outputs. OTA2 first got 0.6 pF a side switched onto W in
P1 only, so that its transfer in P2 would keep its speed (see 4.3).

4.3 Regular-Vt switches nearly off at ss_cold
---------------------------------------------
The P1 load switch of OTA2 and the switches that pass V1, W or VCM were
regular-Vt pairs. At ss_cold and 1.62 V they barely conduct at 0.9 V, so OTA2's
P1 margin did not move when its load was added (583 MHz, 44°). They are
low-Vt pairs. Even low-Vt, the load switch left OTA2 at 566 MHz and 54° at
ss_cold, so OTA2's load is a fixed 0.3 pF a side.

4.4 Settling read on the switch edge
------------------------------------
The settling bench first read V1 at the 50 % point of the P2E fall and
reported 0.041 % at tt. In the 2 µs run V1 stayed within 0.01 mV from 60 ns
to 1.8 µs and was 0.5 mV lower at the edge, so the figure measured the switch
edge's kick, not the settling. The bench reads V1 as P2E starts to fall.

4.5 Coarse codes wrong in the whole modulator
---------------------------------------------
In the first whole runs 88 of 126 coarse codes disagreed with V1, while the
preamplifier outputs before each strobe had the right sign. The coarse
StrongARMs sat at 0.83 V on both outputs for nanoseconds, because the
transient had stepped 1 ns across the SB edge, and with steps that long the
trapezoidal rule holds a latch at its metastable point. SB also rose over
1.5 ns because one inverter squared its RC ramp, so three inverters and an
inv_4 drive it now.

The coarse errors that were left at a 0.2 ns trapezoidal step limit came from
the simulator as well, not from the circuit. Over 24 periods at tt, one coarse
code in 23 still disagreed with V1 by 23 mV (8 in 23 at 0.5 ns, up to 46 mV,
and 19 in 23 at 1 ns, up to 180 mV), while a 0.1 ns limit and Gear integration
at 0.5 ns showed none, with V1 the same within 0.1 mV in every setting. Gear
at 0.5 ns gave the same Y1, coarse and fine codes over 25 transfers at tt as a
run at 0.25 ns, with V1 within 0.01 mV and W within 0.5 mV at the P1E falls,
and no Q1 or coarse decision more than 0.9 mV on the wrong side of V1 in the
full run at tt. Both runs start with every latch decided, because from the
metastable operating point each setting resolved the first decisions its own
way and the codes parted from the first transfer on. At ff_cold the same
setting was not converged: the full run had 4 decisions up to 100 mV on the
wrong side and a residue figure of 4.1 LSB, and its fourth transfer gave a
coarse code 76 mV wrong that a run at 0.25 ns decided correctly. The whole
bench integrates with Gear at a 0.25 ns limit. It counts the Q1 and coarse
decisions more than 30 mV on the wrong side of V1, and a project row holds
that count at zero at every corner.

4.6 Integrator settling slew-limited after the output load
----------------------------------------------------------
With 1 pF a side on OTA1's outputs (see 4.2) the output branches, which carry
80 µA a side, slew a 0.8 V step for about 12 ns of the 23.5 ns phase. The
settling error reads 0.12 % at tt, 0.18 % at ss_hot, 0.25 % at ss_cold and
0.051 % at ff_cold against 0.05 %. With 0.5 pF a side the margin in P1 was
60.9° at tt, at the limit of its row. The output branches now carry 200 µA
(see 1.10), and the error is 0.006 to 0.031 % at the four corners.

4.7 Phase margins lost after the OTA repair
-------------------------------------------
With the repaired OTAs, a 1 pF load on V1 and no fixed load on W, every miss
was in P1: OTA1 55.3° at ss_cold, OTA2 48.8 to 56.8°. OTA1's load is 1.5 pF a
side. OTA2 got 1 pF on the fine-DAC tops, which lowers its feedback factor in
P1 alone, wider fine-top switches and 0.15 pF a side on W. The margins were
61.4 to 69.0° for OTA1 and 61.3 to 72.1° for OTA2. The fine-top load was
later moved onto W (see 1.18).

4.8 Metastable latches at the start of the whole run
----------------------------------------------------
The operating point leaves the 20 SR latches and the coarse StrongARMs
metastable, so each integration setting resolved them its own way and runs
parted from the first transfer. The whole bench starts every latch decided
with .ic.

4.9 False operating point with device bypass
--------------------------------------------
ngspice's bypass option cut the load time by 26 % but gave an operating point
with VDD at 1.47 V and the logic at 0.69 V, with no warning. Bypass is off,
and the post-processing fails a run whose VDD starts more than 50 mV below its
source.

4.10 Whole run too costly, and no looser setting holds
------------------------------------------------------
A 28-period whole run at tt takes 11,800 time points, 18 % of them rejected,
and 52,300 Newton iterations, with device loading at 75 % of the time. Looser
settings were compared with the committed ones over the 24 record periods.
Device bypass set after the operating point (`option bypass=1` after
`reset`) also applies to the transient's own operating point, which then
took 2.5 times the iterations, so the run saved only 5 %, and V1 moved by
0.6 mV in the first record period. An option changed while a transient is
stopped is not applied on `resume`. trtol = 14 and chgtol = 3e-14 saved about
20 % of the iterations, and chgtol = 1e-13 saved 39 %, but in each of them a
coarse StrongARM whose input lay 1.8 mV from its threshold hung for 13 ns or
never resolved, and chgtol = 3e-14 gave coarse decisions 17 mV on the wrong
side. abstol = 1e-10 with vntol = 1e-5 saved 3 % and let W drift by 0.7 mV.
The bench keeps ngspice's default tolerances, and the whole run's cost stays
open.

4.11 Fine codes depend on the charge tolerance
----------------------------------------------
Tightening chgtol from 1e-14 to 3e-15, and then to 1e-15, changed 6 to 9 of
24 fine codes at tt and at ff_cold, moved V1 by up to 0.6 mV and made W drift
by 1 to 4 mV a period, at 43 % and 88 % more iterations. Y1, the coarse codes,
the decision margins and the latch resolution times held. W integrates small
charge errors until a fine code changes, so the fine codes of a run are not
fixed by the circuit alone at this level. The residue figure compares each
fine code with the W and V1 of the same run, so it is not moved by this; the
SNDR of the full record at a tighter chgtol has not been run.

4.12 Stability figure kept from another loop
---------------------------------------------
The stability bench measured the crossover and margin of its four loops
under the same names, and a failed measurement in ngspice keeps the previous
value, so a dead OTA2 loop would have printed OTA2's phase at OTA1's
crossover. With OTA2's feedback opened in a copy of the tt deck it printed
-124.1°. Each loop's figures are now cleared first, and a loop without a
unity crossing prints 0. The separate operating point before each AC
analysis took 95 % of the bench's time and is gone, since the AC analysis
finds its own.

4.13 Zero-level settling short at ss_cold
-----------------------------------------
The settling benches took only the full-scale input against Y1 = -1, with
the DAC switch gates tied to P2. Driven through the DAC logic as in the
modulator, with Q1 held at the zero code, the same input took V1 from
-0.4 V to 0 V and settled to 0.086 % at ss_cold against 0.05 % (Y1 = -1
read 0.010 %). Three parts made the tail. The zero drive came through a
three-input NAND, so YZB fell 0.8 ns and YZ rose 1.7 ns after P2E. The
low-Vt PMOS passing VCM to a bottom plate had 820 ohm at 0.9 V, and its
NMOS partner 9.4 kohm. The largest part was the coarse comparators, which
track V1 in P2 through unit low-Vt pairs of about 12 kohm at 0.9 V: with an
ideal 10 ohm VCM switch the step still read 0.049 %, and with the flash's
V1 inputs removed 0.0006 %. The same step ending at +0.4 V, where those
pairs conduct well, read 0.036 %.

The zero code is now decoded from Q1's held outputs ahead of P2, and its
P2 gate is a two-input NAND of twice the strength. The VCM PMOS is 60 um a
side, and the coarse comparators' V1 switches are four times wider
(``width_a = 4``). The worse of the two steps reads 0.026 % at ss_cold on
the extraction. In schematic runs at ss_cold (2026-12-23), twice to four
times the VCM pair with the stronger drive gave 0.052 to 0.058 %, the
coarse switches four times wider alone 0.044 %, and the coarse reset
switches widened with them 0.011 % for the zero step but 0.037 % for the
Y1 = -1 step.

5. Layout
=========

5.1 Bodies floating
-------------------
The tap's met1 was 0.29 µm tall, and a via1 row needs 0.32 µm, so no vias were
drawn and LVS found the substrate untied. The tap met1 is 0.34 µm. Dropping
that via row is the planted layout fault.

5.2 Well and MIM spacing
------------------------
The well bridge between PMOS rows of one body was too short, and the two
bootstrap halves were 0.7 µm apart (nwell.2a). The CMFB capacitor plates were
too close, and the bootstrap capacitor was 1.06 µm from other met3
(capm.2b, capm.11). The bridge starts at the lower well's top, the halves are
2.4 µm apart and capacitor edges 2.2 µm.

5.3 Outputs shorted to VSS
--------------------------
The row splitter ignored the gaps between interdigitated islands that share
no net, so a PMOS cascode row ran 12 µm past its well and its diffusion
joined the substrate. Rows are split on their drawn width.

5.4 Latch-up spacing on wide devices
------------------------------------
The 30 µm and 15 µm DAC switches had diffusion more than 15 µm from a tap
(LU.2, LU.3). Devices wider than 8 µm are drawn as parallel fingers of at most
8 µm.

5.5 Extracted settling
----------------------
The first drawing settled to 0.97 % at tt, extracted, against 0.10 % on the
schematic of the time. Shorter inner buses, the two halves kept apart in bus
stacks, a reordered top-plate bus and a bootstrap well no wider than its
devices brought it to 0.36 %, and the repaired OTA1 to 0.025 %. Each output
node carries 290 to 320 fF of wiring, each folding node 230 to 275 fF and each
summing node about 230 fF, of which 104 fF is met4 over met3 in the Ci
columns.

5.6 Extraction too large for the whole run
------------------------------------------
Every drawn finger is a device of its own in the extraction, so the
integrator holds 1,081 MOSFETs where the schematic has 90 instances with m. The
whole modulator would grow from 1,737 to about 2,740 MOSFETs and its run
beyond CI's time, so the modulator's benches still simulated the schematic.
`make extraction` now joins the fingers that share nets, width and length
into one instance with m (layout/merge_fingers.py), keeping the summed drain
and source areas and every extracted capacitor, and the modulator's benches
simulate that netlist. Magic's 1,081 MOSFETs and 106 MIM units become 104
instances. A 28-period whole run at tt took 11.4 min on one thread with it,
the netlist's match included, against 10.9 min with the schematic, and the settle bench at tt read 0.0250 % on it,
the same as on Magic's own extraction.

5.7 False operating point of the extracted integrator
-----------------------------------------------------
On the extracted integrator the noise bench read 45 µV at ss_hot with the
output common mode at 1.26 V. Its operating point had not converged: dynamic
and true gmin stepping and source stepping all gave up within the default
100 DC iterations, and ngspice fell back to a transient operating point with
the CMFB control near 0 V. With 500 iterations dynamic gmin stepping
converges to the common mode of 0.906 V and 64.3 µV, next to the
schematic's 63.1 µV, so the noise bench sets itl1 to 500. The other benches
converged by true gmin stepping at every corner, but at ff_cold the
stability bench's P1 operating point took about 8 min of dynamic gmin
stepping, 22 min for the bench against 5.5 on the schematic. There KLU gave a
false P2 point (OTA2's loop gain at 1 kHz read -127 dB), and 500 iterations
stalled in P2 instead, so the bench keeps the sparse solver and is allowed
60 minutes.

6. Model, its block runs and the logic
======================================

6.1 Model tone not coherent with its record
-------------------------------------------
The first model read 35.8 dB at every level. The tone was generated over the
record length plus the one sample that the recombination drops, so its
frequency was 149/8193 of the sample rate against a record of 8192, and its
leakage filled the band. The tone is now generated at cycles/length for the
record and extended by one sample.

6.2 Error budget lines within the quantization scatter
------------------------------------------------------
Each budget line is the rise of the in-band power with one source above that
of the ideal model. With one ideal run as reference and no dither, the rises
scattered by about 3 % of the quantization power, and at tt the distortion
line read -57 µV. A 0.5 µV dither in every budget run, the reference averaged
over the same five draws as the lines, and lines that keep their sign bring
the resolution to about 24 µV, which the bench prints beside the lines.

6.3 Stage-2 block run with undriven DAC gates
---------------------------------------------
The stage-2 block deck drove a net named cu0b where the pin net is cub0. The
undriven gates made the matrix singular, the operating point fell back to a
transient one and dropped every .ic, and W started at 1.8 V. Each inverse
drive is now named explicitly, and every block run fails when its log shows
a transient operating point.

6.4 Stage-2 warm-up off its zero step
-------------------------------------
The stage-2 sequence took C = 2 for a zero coarse step, but its residue step
is +0.4 V. W entered the record at -0.4 V and reached -0.82 V, and the fit
left 754 µV rms. A warm-up V1 of 43.75 mV now cancels the step with the fine
DAC, and four warm-up periods let OTA2's common mode, 0.25 V low at ss_cold
and 0.39 V high at ff_cold in the first period, settle.

6.5 Fine DAC returned short of the hold
---------------------------------------
With W = hold (W - f) + gain D, the stage-2 fit left 757 µV rms at tt. The
residue integrator returns the fine step a few tenths of a percent short of
its hold of W, so the fine step has a weight of its own in the fit and in
the model.

6.6 Stage-1 block run without an operating point at ff_cold
-----------------------------------------------------------
With V1 started at 0 or +50 mV every stepping method failed at ff_cold on
the extracted integrator, with 500 iterations too. Started at -0.4 V, as the
settle bench starts, it converges at every corner. The cause is not found.

6.7 Noise operating point at -40 C
----------------------------------
The noise deck on the extracted integrator held in P2 finds no operating
point at ss_cold and ff_cold; the transient fallback gave a common mode near
1.9 V, which the bench's check caught. A .nodeset from the tt solution did
not help. The model bench then takes the noise at 85 C, the noise row's
temperature, which reads higher than the corner's own would, and says so in
its log.

6.8 Replay of the whole run off by 0.57 mV a step
-------------------------------------------------
Replayed on the whole run's own input and Y1 codes (tt, command run of
2026-12-21), the model's one-step prediction of V1 was off by 0.57 mV rms,
against the 25 µV of the block run's fit. At ss_hot (command run of commit
7dd452e) the error was 1.09 mV rms and the agreement 2.19 % against its 2 %.
The one-step errors add up over the 128 samples, because the replay has no
loop to pull them back. Two causes were found, and neither is DAC loading by
stage 2, which the first reading of the error blamed. The model stepped
stage 1 with VREF at 0.8 V while its block fit had been made against the
measured reference (0.79914 V at ss_hot, 5 Ω sources under the ladder
current), so every unit of Y1 carried the gain times 0.86 mV. The whole
bench read the input at the P1E crossing of VDD/2, later than Cs holds it,
and the replay integrated that slope error. The model now takes VREF from
the block run, and six of the stage-1 block run's transfers ramp their input
through P1 at ±4 mV/ns, so the fit finds how long before the read instant Cs
holds the input (1.43 ns at ss_hot, 0.28 ns at ff_cold, commit 371fd2e); the
replay reads the whole run's input that much earlier. Neither term is fitted
to the whole run. At ss_hot the one-step error fell to 70 µV, below the block
fit's own 83 µV, and the agreement to 0.82 %; at tt to 34 µV against a fit of
20 µV, and 0.53 % (signoff sim runs of commit 371fd2e).

6.9 Offsets and units drawn from one stream
-------------------------------------------
The model drew a seed's comparator offsets, its MIM units and its thermal
noise each from a generator started on that seed alone, so the first
offset and the first unit of every draw were the same normal number, and
the offsets and the C1/Cf ratio correlated by -0.21 over 300 seeds. Each is
now drawn from a stream of its own, keyed by the seed and the stream.

6.10 Budget lines split one fitted curve
----------------------------------------
Stage 1's pole and output cubic come out of one fit, entangled (1.0006 and
-0.00366 at ss_hot), and the budget gave them separate lines: the cubic
alone moved V1 by -0.79 mV at 0.6 V where the pair moves it -0.43 mV, so the
distortion line described a curve the block run never showed. One
resolution, from the scatter of the ideal model's quantization, was printed
for every line, and ff_cold's distortion line read -42.8 µV against it. The
pole and output cubic now form one line, each line's rise is paired with the
ideal model of the same seed, and each line prints its own resolution.


7. Decimation filter
====================

7.1 Constant taps built as general multipliers
----------------------------------------------
The first cut of the decimation filter wrote each tap as a product of a
constant and a pair of words. The stock flow keeps a product as a wrapped
arithmetic operator and maps it to a general multiplier, so the constant was
never folded in: the routed back end took 75,000 um^2 with 854 full and
1,184 half adders, the flow's power estimate read 20 mW at the slow corner,
and the flow took 15 CPU-min against 2.3 for the recombination alone (flow
runs of 2026-12-22). Each tap is now the sum of shifts of its canonical
signed digits, each stage keeps its two input parities in separate lines,
and the guard bits between the stages were dropped, which leaves about
50,000 um^2 after synthesis. With a site of cell padding the flow takes
5.6 CPU-min (synthesis and flow runs of 2026-12-22).

7.2 Unknown outputs read on every clock
---------------------------------------
The back end's testbench counted every clock of every case as an unknown
output, with no unknown bit in any output. Icarus read $isunknown of the
38-bit concatenation of both words and valids as true, and does so for any
concatenation wider than 32 bits. Each output is now tested alone.
