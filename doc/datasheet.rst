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
alpha times beta. The codes are combined by the recombination logic,

  Y = VREF Y1 + (1 - 1/z)(c + f / beta) / alpha,

with c = 0.2 (2C - 3) V, f = 0.05 (2F - 15) V and VREF = 0.8 V, and the
recombined word is decimated by 4 to 5 MS/s by two half-band filters. Both
are synthesisable SystemVerilog, closed together at 20 MHz on the kit's
sky130hd cells.

Every analog block is a transistor-level SPICE subcircuit on the kit's 1.8 V
MOS, MIM capacitors and high-resistance poly. The first integrator is drawn,
and its extraction replaces the schematic in every bench that holds it.

Every analog figure in this datasheet is marked model, schematic or
extraction:

- extraction: a transistor-level simulation in which the first integrator
  is Magic's extraction of its layout with parallel fingers joined, and the
  other blocks are schematics with junction areas and estimated wire loads
  (those of OTA2 and the residue integrator scaled from the drawn OTA1's
  extraction);
- schematic: a transistor-level simulation of schematics only;
- model: the Python model of the difference equations, whose parameters come
  from block runs of the extracted integrator and the schematic residue
  integrator at the same corner.

The logic's figures are marked logic (an Icarus simulation of the
SystemVerilog against the bit-true model) or flow (the routed block of the
kit's stock OpenROAD flow), and the decimation filter's own figures model,
since they come from its bit-true model fed by the modulator model.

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
IBIAS          input      20 uA from a current source whose compliance reaches above VDD (see below)
CLK            input      20 MHz, 50 % duty cycle
Y1D1, Y1D0     output     first-stage code, thermometer (Y1 = Y1D0 + Y1D1 - 1)
C2..C0         output     coarse code, thermometer (C = number of ones)
F14..F0        output     fine code, thermometer (F = number of ones)
P1D            output     capture clock; Y1D, C and F are read together at its rise
=============  =========  ==========================================================

The IBIAS pin is two stacked NMOS diodes. With 20 uA it sits at 1.68 V at
tt and ss_hot and at 1.77 V at ss_cold (operating points of the settle
bench, run of 2026-12-23), above a 1.62 V supply at the slow corners, so a
source on VDD, such as a PMOS mirror, cannot bias the macro.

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
of the make signoff run of 2026-12-23 on commit 9f6a66a, whose run of the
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

In the run of section 4 the total is 201 uV at tt and 211 to 227 uV at the
other corners, against the 250 uV that 64 dB allows at -3 dBFS. The
quantization error of the ideal model is 173 uV, comparator offsets drawn at
the specification's 15 mV add 92 uV, and thermal noise adds 65 to 86 uV
(ff_cold's noise is taken at 85 C, see section 6). The stage-2 short
transfer reads 92 uV at ss_cold and 69 uV at ss_hot, and every other line
is below 53 uV, most of them within their resolution.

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

The self-checking testbench (rtl/tb) drives the back end of section 8,
which holds the recombination and the decimation filter. It replays code
streams from the model (tests/cases, written by scripts/write_cases.py) in
Icarus, compares both words and their valids at every clock, and counts
failing and unknown outputs. Every case starts with a reset with unknown
data and pin inputs. A case with Y1 slipped by one sample against C and F
must fail, and does. The back end runs through the kit's stock OpenROAD flow
on sky130hd at a 50 ns clock (flow/), and the routed block is timed with
OpenSTA at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners, each with its own OpenRCX extraction and a 5 % derate. The kit has
no 1.98 V library, so the fast corner is timed at 1.95 V.

8. Decimation filter
====================

The decimation filter (rtl/decimate.sv) takes the recombined word at
20 MS/s and gives a 5 MS/s word with its own strobe, in two half-band
stages: HB1 from 20 to 10 MS/s and HB2 from 10 to 5 MS/s. The back end
(rtl/backend.sv) holds the recombination and the filter.

8.1 Structure
-------------

The recombined word carries the quantization error shaped to second order,
whose density rises as (2 sin(pi f / fs))^4. The channel, 0 to 1.25 MHz,
holds 5.8e-4 of the unshaped error (about -32 dB), while the density is 4
times the unshaped level at 5 MHz and 16 times at 10 MHz. At 5 MS/s the
bands 3.75 to 6.25 MHz and 8.75 to 10 MHz fold onto the channel and must be
rejected, while 1.25 to 3.75 MHz folds onto 1.25 to 2.5 MHz, outside it, and
may pass. The filter therefore needs a flat passband, a wide transition band
and deep rejection where the error is largest.

A half band suits this. Every other tap is zero and the centre tap is 1/2,
so its passband error mirrors its stopband error, and a stage costs one
multiplication per pair of side taps. For an input at f the cascade's gain
is HB1(f) HB2(f), with HB2 periodic in 10 MHz, so HB2 alone rejects 3.75 to
6.25 MHz and HB1 need only reject 8.75 to 10 MHz. A sinc cascade would need
a ninth order to reach 80 dB at 3.75 MHz, with 7.7 dB of droop at 1.25 MHz
to compensate, and a single polyphase filter at 20 MS/s would need about 37
taps for the same transition band.

The taps are integers written by scripts/write_taps.py, which fits each
stage's stopband by minimax (Lawson's reweighted least squares), rounds the
side taps so that they sum to a quarter of the scale, which makes the DC gain
exactly one and puts a zero at the stage's Nyquist frequency, and searches
the rounding for the deepest stopband. The taps and the rejection they give
(model: computed from the integer taps by the script, as committed and as
run in the clean-clone CI run of commit a1776dd) are listed below.

=====  ============  ====  =====  =====================================  ===============  ==============
stage  rate, MS/s    taps  scale  side taps h1, h3, h5 ...               stopband, MHz    rejection, dB
=====  ============  ====  =====  =====================================  ===============  ==============
HB1    20 to 10      11    2^12   1209, -214, 29                         8.75 to 10       91.3
HB2    10 to 5       19    2^16   20169, -5108, 1716, -466, 73           3.75 to 5        85.4
=====  ============  ====  =====  =====================================  ===============  ==============

The cascade has 47 taps at the input rate, linear phase and a group delay
of 23 input samples (1.15 us).

8.2 Arithmetic
--------------

With x the recombined word counted from reset, v the HB1 output and y the
decimated word,

  v[j] = round( sum_a h1[a] x[2j + 1 - a] / 2^12 )

  y[m] = round( sum_b h2[b] v[2m + 1 - b] / 2^16 )

where round adds one half and takes the floor (an arithmetic shift), and x
and v are zero before the first word. The sums are full width, so the
rounding at each stage's output is the only loss. The widths and the
largest values (model: the bound below, reached exactly by the bit-true
model on the streams of the decimation bench in the clean-clone CI run of
commit a1776dd) are given below.

==================  =====  ==============================================
node                bits   largest value, any pins (design pins)
==================  =====  ==============================================
x, recombined word  18     97185 (36352)
HB1 sum             30     98510 x 2^12
v                   18     98510 (32161)
HB2 sum             34     104150 x 2^16
y, decimated word   18     104150 (30546)
==================  =====  ==============================================

The largest values use the recombination's structure, not the plain sum of
the taps' magnitudes. A word is x[n] = g Y1[n] + s[n] - s[n - 1], with
g = alpha_hat beta_hat (pins read as integers), Y1 from -1 to 1 and s from
-s_max to s_max (s_max = 48 beta_hat + 3840) chosen freely at each sample,
so a node with taps h over the words reaches exactly

  g sum_l abs(h[l]) + s_max sum_l abs(h[l] - h[l - 1]).

The code streams that reach it are among the logic cases. The plain bound
would give 138224 for y and need a 19-bit word.

In the logic each tap is a sum of shifts of its canonical signed digits,
because the flow keeps a product with a constant as a general multiplier.
Each stage keeps the inputs of its two parities in separate lines, since
its side taps meet only inputs of the output's own parity and its centre tap
one of the other.

8.3 Interface and timing
------------------------

The back end adds the pins below to those of the recombination (section 7).

==========  =========  =====  ======================================================
pin         direction  width  function
==========  =========  =====  ======================================================
dec         output     18     decimated word, two's complement, the scale of y
dec_valid   output     1      one clock high when dec takes a complete word
==========  =========  =====  ======================================================

The decimated word has the scale of the recombined word: full scale is
+-alpha_hat beta_hat with the pins read as integers, +-16384 at the design
pins (an LSB of 48.83 uV), and the largest word any code stream gives is
+-30546 at the design pins and +-104150 at any pins (model, section 8.2). Clocks are counted from
the first P1D rise with reset low (line 0). Word i of the recombination is
registered at line i + 2, and decimated word m, the one whose last input is
word 4m + 3, at line 4m + 8. dec holds its value between strobes and reads 0
after reset until the first complete word. A word is complete when its 47
input words all follow the reset, so the first strobe is word 11 at line
52, and strobes then come every fourth clock.

A change of alpha_hat or beta_hat disturbs the one recombined word that
weighs the new pins against a stage-2 value of the old. The back end
registers the pins and passes a restart to the filter with that word, and
the filter withholds dec_valid for every word whose span holds it, 12
strobes in all. The words that follow have the scale of the new pins. The
filter's data is not cleared, so the strobes resume 47 words after the
change.

8.4 Figures
-----------

The decimation bench runs the modulator model at its design values, with
comparator offsets drawn at 15 mV (seed 1) and 90 uV of in-band thermal
noise, into the bit-true filter (amants/decimator.py) at the design pins.
Each SNDR is the sine-fit estimator (amants/spectrum.py) with its Hann-windowed
residual, on the last 8192 recombined words (band 0 to 1.25 MHz) and the
last 2048 decimated words of the same run. The whole chain's ripple is the
largest deviation of the gain from input volts to decimated word at eight
coherent tones up to 1.243 MHz, plus the taps' own peak-to-peak ripple, since
the tones can miss its extremes. The overflow count covers the streams that
drive HB1's output and the decimated word to their largest values of each
sign, and 4096 random codes, at the pins 80/80, FF/FF, 01/FF and FF/01. The
figures below are from the clean-clone CI run of commit a1776dd on
2026-12-22, whose decimation bench, logic bench and flow script gave them.

=================================================  =============  ==========  ======
figure                                             value          limit       source
=================================================  =============  ==========  ======
passband ripple of the whole chain, 0 to 1.25 MHz  0.0014 dB      <= 0.05 dB  model
rejection of the folded bands                      87.0 dB        >= 80 dB    model
SNDR change, -3 dBFS (65.47 dB in band)            -0.026 dB      +-0.2 dB    model
SNDR change, peak level 0 dBFS (68.23 dB in band)  -0.011 dB      +-0.2 dB    model
sums and words outside their widths                0              0           model
decimated words failing against the model          0              0           logic
route violations                                   0              0           flow
setup and hold slack, slow corner, ns              2.815, 0.150   >= 0        flow
setup and hold slack, fast corner, ns              2.518, 0.047   >= 0        flow
standard-cell area of the back end                 56188 um^2     none        flow
power estimate at 20 MHz, slow and fast corners    6.16, 9.16 mW  none        flow
=================================================  =============  ==========  ======

The power is the flow's estimate from OpenSTA with its default switching
activity, not a simulation of the modulator's codes. It is not part of the
power row of section 4, which counts the modulator's supply and reference
sources.

The filter's magnitude response at the input rate, with the folded bands
shaded, is shown below.

.. image:: decimation_response.png

The spectrum of the decimated words at -3 dBFS, from the same model run, is
shown below.

.. image:: decimation_spectrum.png

9. Curves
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

10. Open items
==============

The items below stand in the project's pending list with their analysis.
Their figures are from the run of section 4, except the run time, which is
from the clean-clone CI run of commit 9f6a66a, and start-up at the
crossings, which is from ``make crossings`` on commit 9f6a66a, run on
2026-12-23.

==================  ==========================================================
item                state
==================  ==========================================================
transfer            stage-2 transfer 0.61 to 1.46 % against 0.5 % (schematic)
transfer_mismatch   0.18 to 6.44 % over 20 mismatch samples against 0.5 %
                    (schematic)
whole run time      CI takes 22 minutes on 8 cores and 113 CPU-min in all
                    (clean-clone CI run of commit 9f6a66a)
residue margin      the review's 0.8 LSB design target for the residue row
                    is missed at ss_cold (0.861 LSB, limit 1; extraction)
startup_crossings   outside CI, start-up reads 2.05 and 3.50 us at the
                    crossings ss_cold_nom and ss_rc_low, on OTA1's common mode
                    (extraction; Amants corner crossings, 'Misses')
==================  ==========================================================

The whole run takes 19 to 22 minutes a corner of wall time in the
clean-clone CI run of commit a1776dd, and that CI run 28 minutes on 8 cores
and 149 CPU-min in all, about 75 minutes on the 2-core machines CI may have,
against the specification's aim of 30 minutes.
