==================================================
Amants MASH 1-1 delta-sigma modulator, datasheet
==================================================

1. Description
==============

Amants is a 20 MS/s MASH 1-1 delta-sigma modulator on SKY130 for a 1.25 MHz
channel (oversampling ratio 8), with a full scale of 1.6 V peak-to-peak
differential from a 1.8 V supply. Its first stage is a switched-capacitor
integrator (Cs/Ci = 0.5) with a 1.5-bit quantizer (Q1) and a three-level
DAC. The first stage's error E1 is scaled by alpha = 2, quantized by a 2-bit
coarse flash, and the coarse residue is integrated with a gain of beta = 2 by
a residue integrator that feeds the 4-bit fine flash's error back. The output
error is that of a 6-bit quantizer shaped to second order, divided by
alpha times beta. The codes are combined by the recombination logic, a
synthesisable SystemVerilog block closed at 20 MHz on the kit's sky130hd
cells:

  Y = VREF Y1 + (1 - 1/z)(c + f / beta) / alpha,

with c = 0.2 (2C - 3) V, f = 0.05 (2F - 15) V and VREF = 0.8 V.

Every analog block is a transistor-level SPICE subcircuit on the kit's 1.8 V
MOS, MIM capacitors and high-resistance poly. The first integrator is drawn,
and its extraction replaces the schematic in every bench that holds it.

Every figure in this datasheet is marked model, schematic or extraction:

- extraction: a transistor-level simulation in which the first integrator
  is Magic's extraction of its layout with parallel fingers joined, and the
  other blocks are schematics with junction areas and estimated wire loads
  (those of OTA2 and the residue integrator scaled from the drawn OTA1's
  extraction);
- schematic: a transistor-level simulation of schematics only;
- model: the Python model of the difference equations, whose parameters come
  from block runs of the extracted integrator and the schematic residue
  integrator at the same corner.

2. Pins
=======

The analog macro has the following pins.

=============  =========  ==========================================================
pin            direction  level
=============  =========  ==========================================================
VDD, VSS       supply     1.62 to 1.98 V
INP, INN       input      0.9 V common mode, +-0.8 V differential full scale
VREFP, VREFN   reference  1.3 V and 0.5 V, decoupled on the board
VCM            reference  0.9 V, output common mode and DAC zero
VCMI           reference  0.6 V, OTA input common mode
IBIAS          input      20 uA into the pin
CLK            input      20 MHz, 50 % duty cycle
Y1D1, Y1D0     output     first-stage code, thermometer (Y1 = Y1D0 + Y1D1 - 1)
C2..C0         output     coarse code, thermometer (C = number of ones)
F14..F0        output     fine code, thermometer (F = number of ones)
P1D            output     capture clock; Y1D, C and F are read together at its rise
=============  =========  ==========================================================

3. Operating conditions
=======================

The design is simulated at the four corners below. The noise row is taken at
85 C at every corner.

=========  =======  ===========  ===========  ====================
corner     process  supply (V)   temperature  resistors, MIM caps
=========  =======  ===========  ===========  ====================
tt         tt       1.80         27 C         typical
ss_hot     ss       1.62         85 C         high
ss_cold    ss       1.62         -40 C        high
ff_cold    ff       1.98         -40 C        low
=========  =======  ===========  ===========  ====================

4. Characteristics
==================

The SNDR rows of the model are the worst of five draws of comparator offsets
(sigma 15 mV, the comparator row's limit) and unit capacitor ratios (the
kit's MIM mismatch on each 6.25 fF and 100 fF unit), each with its own
thermal noise, over 32768 samples of a 362 kHz tone at -3 dBFS, so its third
harmonic lies in the band. The whole-circuit SNDR is a 128-sample record of
a -6 dBFS, 781.25 kHz sine in a noiseless transient. On so short a record the
estimate spreads over about 15 dB with the record's phase even for an ideal
modulator, so that row only shows that the second stage cancels E1.

The tables below were written by doc/tables.py from the sign-off run folder
of the clean-clone CI run of commit 52b4a72 on 2026-12-22, whose run of the
modulator's configuration ended SIGNOFF OPEN with only rows of the pending
list failing. The source column marks each row model, schematic or
extraction (RTL for the logic's bench). The transfer_mismatch row's 20
samples run with fast devices at 85 C and 1.62 V, where OTA2's offset
spreads most, and are listed under ff_cold.

.. include:: figures.rst

5. Error budget
===============

The budget splits the in-band error at -3 dBFS into its sources. Each source
is taken alone in the model with the corner's parameters, and its line is
the rise of the in-band power above the ideal model run with the same seed,
averaged over the five draws. The total is the model with every source at
once. The lines do not add exactly in power, because each source changes
the decisions and so the quantization error itself. Each line's resolution
is two standard errors of its mean rise over the draws, and a line below it
is not resolved and can read negative; the table in section 4 gives both.
Stage 1's pole and output cubic share one line, because the block fit
entangles them.

In the run of section 4 the total is 203 uV at tt and 211 to 224 uV at the
other corners, against the 250 uV that 64 dB allows at -3 dBFS. The
quantization error of the ideal model is 173 uV, comparator offsets drawn at
the specification's 15 mV add 92 uV, and thermal noise adds 69 to 93 uV
(ff_cold's noise is taken at 85 C, see section 6). The stage-2 short
transfer reads 95 uV at ss_cold and 65 uV at ss_hot, and every other line
is below 50 uV, most of them within their resolution.

The specification asks two questions of the slow corners, which the model
bench answers from its own block runs.

E1 leaks when the analog gain of the second stage misses the alpha and beta
of the recombination. At ss_hot and ss_cold the stage-2 block run fits
OTA2's share of the transfer to 0.983 and 0.948 and the fine step's weight
to 0.987 and 0.975, and each 6.25 fF unit is drawn from the kit's MIM
mismatch (0.27 % a unit). With stage 1's gain, DAC error and reference, the
leak line reads 38.8 uV at ss_hot and 30.5 uV at ss_cold, within the
budget's resolution. Because the fine step and the transfer share Cf, an error of Cf
alone scales both and leaks little; an error of C1 against Cf does not. The
model's tests show the scale: the two-step gain 7 % off reads 62.0 and
62.3 dB, and the planted fault with one C1 segment too many (C1/Cf of 8.5)
leaks 930 uV and reads 52.0 dB at ss_hot.

A slow residue amplifier shortens each transfer, more for larger steps, and
so moves fine codes. The block run's fit gives a transfer 2.18 % short at
ss_hot and 3.80 % short at ss_cold for a 0.4 V step (0.55 % at tt and
0.58 % at ff_cold), under OTA2's estimated wire and plate loads. Against a
transfer that is exact from the same W and fine step, this moves 5.1 % of
the fine codes at ss_hot and 11.5 % at ss_cold, each by one code, and its
budget line reads 65.3 and 94.9 uV.
Because the fine error is fed back, a moved code is corrected in the next
sample, and the error is first-order shaped.

With 50 mV on one Q1 threshold and one coarse threshold, beyond the
43.75 mV that the fine range absorbs, and no other comparator offset, the
largest fine error is 0.79 to 1.21 LSB at -6 dBFS and 1.15 to 2.48 LSB at
0 dBFS over the four corners; with 40 mV the model's test holds it at
0.5 LSB.

6. Model
========

The model steps the architecture's difference equations, sample by sample:

  V1[n+1] = pole V1[n] + gain (X[n] - VREF Y1[n]) + dac Y1[n] + x3 X[n]^3
            + v3 V1[n+1]^3 + offset

  D[n] = r_v1 V1[n] - r_y1 VREF Y1[n] - VREF sum_b r_c[b] (2 C_b - 1)

  W[n] = hold W[n-1] - fine f[n-1] + gain2 D[n] + d3 D[n]^3 + offset2

  f[n] = VREF sum_j r_f[j] (2 F_j - 1)

Q1 decides Y1 on V1 at +-0.2 V, the coarse flash decides C on V1 against the
taps that Y1 selects, and the fine flash decides F on W, each comparator with
its own offset. The ratios are counted from the units of the residue
integrator's netlist (r_v1 = 8, r_y1 = 4, r_c = 1/2 for each coarse bit and
r_f = 1/16 for each fine bit as drawn), and each unit is then drawn from the
kit's MIM mismatch. The stage-2 block run is fitted against the counted
ratios, so hold, fine and gain2 hold only OTA2's share of the transfer: its
finite gain at the swing of W and its settling by the end of P2. Thermal noise is added to the input,
white, with its in-band share equal to the block run's figure.

Each corner's parameters come from block runs that the model bench makes on
the same netlists as the other benches:

- OTA1's and OTA2's open-loop DC gain (as the gain bench);
- the extracted integrator with its clock generator, bias and loads, driven
  by a sequence of input levels and DAC codes: a least-squares fit of the
  transfer gives the pole, the gain (which holds the extracted Cs/Ci and the
  static settling error) and the cubic terms in the input (the sampling
  switch) and the output (OTA1's swing);
- the residue integrator with its clock generator and flash, over a sequence
  of steps of both signs and several sizes: the fit gives the hold of W, the
  gain of the transfer and the cubic term in the step;
- the first stage's input-referred noise from .noise and kT/C;
- the capacitor units of the extracted integrator and of the residue
  integrator.

The stage-1 pole and the output cubic are partly entangled in the fit, so
the pole is resolved to about 55 ppm at tt and 200 ppm at ss_cold, and a
fitted pole slightly above 1 is within that. At ss_cold and ff_cold the noise
deck finds no operating point at -40 C on the extracted integrator held in
P2, so the model takes the first stage's noise at 85 C, the noise row's
temperature, which reads higher than the corner's own would.

The model steps stage 1 on the reference that its block run measured, not
on the nominal 0.8 V. Six of the stage-1 block run's transfers ramp their
input through P1 at +-4 mV/ns, so the fit also finds how long before the
P1E crossing of VDD/2 Cs holds the input (0.29 to 1.45 ns over the corners
in the run of section 4).

The model agrees with the transistors on the residue passed to the second
stage: the whole bench replays the model's stage 1 on the circuit's own
input, read that long before each P1E crossing, and Y1 codes, with
parameters from a short run of the same extracted integrator, and prints
the RMS difference of u = 4 V1 - 1.6 Y1 over its 128 samples in % of the
1.6 V full scale (agree_pct), with the rms of the replay's one-step error
of V1 (replay_step_uv) and the block fit's own rms beside it. The replay
adds up the one-step errors over the record, so these two show where a
disagreement comes from. In the run of section 4 agree_pct reads 0.44, 0.95,
0.54 and 0.46 % at tt, ss_hot, ss_cold and ff_cold against the 2 % of the
specification, with one-step errors of 29, 83, 121 and 73 uV against block
fits of 21, 78, 111 and 15 uV. Nothing in them is fitted to the whole run.

7. Recombination logic
======================

The recombination (rtl/recombine.sv) registers Y1D, C and F together at the
P1D rise and outputs the recombined sample as a two's-complement word, scaled
by the product of the alpha and beta pins so that no divider is needed and
the word is exact for every pin setting:

  y = alpha_hat beta_hat Y / VREF

The pins are unsigned with 6 fraction bits and are read as integers, so their
design value 2.0 is 8'h80. The word's properties at the design pins and for
any pins are given below.

==============  =======================  ==============================
quantity        design pins (8'h80)      any pins
==============  =======================  ==============================
Y / VREF        y / 16384                y / (alpha_hat beta_hat)
word LSB        48.828125 uV             VREF / (alpha_hat beta_hat)
full scale      +-16384                  +-(alpha_hat beta_hat)
range           +-36352                  +-97185
==============  =======================  ==============================

The block's pins are listed below.

==========  =========  =====  ===================================================
pin         direction  width  function
==========  =========  =====  ===================================================
clk         input      1      P1D, 20 MHz
rst         input      1      synchronous reset, active high
y1d         input      2      Y1D1, Y1D0 of the modulator
c           input      3      C2..C0
f           input      15     F14..F0
alpha_hat   input      8      alpha, 6 fraction bits, 8'h80 by design
beta_hat    input      8      beta, 6 fraction bits, 8'h80 by design
y           output     18     recombined word, two's complement
valid       output     1      asserted from the third clock after reset
==========  =========  =====  ===================================================

The word of samples n - 1 and n is registered one clock after sample n is
captured. While valid is low, y reads 0. A change of a pin disturbs the one
word whose difference spans it. Every code counts its ones, so a bubble is
weighed as the model's recombination weighs it.

The self-checking testbench (rtl/tb) replays code streams from the model
(tests/cases, written by scripts/write_cases.py) in Icarus and counts failing
and unknown outputs; every case starts with a reset with unknown data and
pin inputs. A case with Y1 slipped by one sample against C and F must fail,
and does. The block runs through the kit's stock OpenROAD flow on sky130hd at
a 50 ns clock (flow/), and the routed block is timed with OpenSTA at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, each with
its own OpenRCX extraction and a 5 % derate. The kit has no 1.98 V library,
so the fast corner is timed at 1.95 V.

8. Curves
=========

The curves below were drawn by doc/plots.py from the tt run folders of the
model and whole benches of the CI run of section 4. The model's output
spectrum at -3 dBFS with the tt corner's parameters, seed 1, is shown below.

.. image:: model_spectrum.png

The model's SNDR against input level, with the tt parameters and ideal, is
shown below.

.. image:: model_sndr_level.png

The whole circuit's recombined output at tt, from the whole bench, is shown
below.

.. image:: whole_output.png

The first integrator's layout is shown below.

.. image:: integrator_layout.png

9. Open items
=============

The items below stand in the project's pending list with their analysis.
Their figures are from the run of section 4, except start-up at the
crossings, which is from ``make crossings`` on the circuits of commit
52b4a72, run on 2026-12-22.

==================  ==========================================================
item                state
==================  ==========================================================
transfer            stage-2 transfer 0.60 to 1.44 % against 0.5 % (schematic)
transfer_mismatch   0.20 to 6.45 % over 20 mismatch samples against 0.5 %
                    (schematic)
whole run time      CI takes 34 minutes on 8 cores and 169 CPU-min in all
residue margin      the review's 0.8 LSB design target for the residue row
                    is missed at ss_cold (0.961 LSB, limit 1; extraction;
                    0.865 in the clean-clone run of commit e2f7b83)
startup_crossings   outside CI, start-up reads 3.50 us at the crossings
                    ss_cold_nom and ss_rc_low, on OTA1's common mode
                    (extraction; Amants corner crossings, 'Misses')
==================  ==========================================================

The whole run takes 22 to 27 minutes a corner of wall time in the CI run,
and the CI run 34 minutes on 8 cores and 169 CPU-min in all, about 84
minutes on the 2-core machines CI may have, against the specification's aim
of 30 minutes.
