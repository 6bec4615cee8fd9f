==================================
Amants design review of the plan
==================================

1. Scope
========

The plan was reviewed before any circuit existed. In the first review,
concrete cases were worked through it by hand calculation and by stepping the
plan's difference equations. The second review was done by reading alone.
Every finding below comes with a failing case. The table gives the fix taken and the test or run that covers it.
A covering run that does not exist yet is marked *to come*, and its part stands
in ``signoff/pending``.

2. Findings of the first review
===============================

The severities are those of the review: a fatal finding stops the converter
from meeting its specification, a serious one costs a binding row, and a minor
one is an error in the plan's text or budget.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Stage-2 capacitors of three unit sizes move 7 % apart between the
       capacitor corners, so the two-step gain is 0.935 at ss and 1.075 at ff
       and the coarse residue leaks 240 to 300 µV.
     - fatal
     - C1, Cf, the coarse segments and the fine DAC are all built from one
       6.25 fF cell (``residue_mim8`` and ``residue_finebit``).
     - Model SNDR at ss_hot, ss_cold and ff_cold, and a model case with the
       unit ratio 7 % off that must fail the SNDR row
       (``tests/test_model.py``: 62.0 and 62.3 dB); the planted fault
       ``c1_zero_segment_extra`` (one segment too many in C1's zero part, so
       that C1/Cf is 8.5) must fail the model's SNDR row at every corner.
   * - R2
     - With thresholds up to ±0.7 V on the preamplifier, the outermost fine
       comparator decides on its own offset at ss_cold and 1.62 V.
     - fatal
     - Every comparator subtracts its threshold on its input capacitors, so
       the preamplifier works at its own bias.
     - ``comp`` bench at the outermost fine threshold, 40 mismatch samples at
       every corner; whole-circuit residue row.
   * - R3
     - Delayed phases overlapping the opposite phase short OTA1's output to
       the references and crowbar VREFP to VREFN through the fine DAC.
     - serious
     - Rise-only delays, early phases P1E and P2E, 23.5 ns phases with 1.5 ns
       gaps, the coarse decision in mid-P1.
     - ``clocks`` bench printing the smallest gap at every corner (project
       row ``clock_gap``); whole-circuit residue row.
   * - R4
     - Y1 leads F by a full period, so a single capture edge after SA pairs
       Y1[n+1] with C[n] and F[n] and leaves E1 unscaled (about 37 dB).
     - serious
     - Y1D register at the P2 rise; Y1D, C and F captured at the P1D rise.
     - Function rows of the whole bench; slip tests in
       ``tests/test_codes.py`` and ``tests/test_model.py`` (below 45 dB); the
       logic bench's Y1 slip case, which must fail, and the planted fault
       ``y1_registered_twice``.
   * - R5
     - The distance between F and W at the fine strobe reads 0.5 LSB even
       with OTA2 settling 5 % short.
     - serious
     - The residue figure compares F with W_ref, built from W and V1 at the
       P1E fall and the ideal charge of the transfer.
     - ``tests/test_residue.py`` (a 5 % transfer error must show); residue
       row of the whole bench.
   * - R6
     - Two free-running loops that differ in one Q1 decision disagree by
       1.6 V on that sample.
     - serious
     - The model replays the circuit's codes and input and compares u sample
       by sample.
     - Model agreement row of the whole bench (0.41 to 0.97 % over the
       corners in the clean-clone CI run of commit 52b4a72; see G1 and G2),
       and a replay test with a known 5 % gain error in
       ``tests/test_model.py``.
   * - R7
     - OTA2 with 55 dB of gain and a 40 MHz crossover leaves a 3.4 % transfer
       error.
     - serious
     - A0 of at least 66 dB, crossover of at least 55 MHz, the whole of P2
       for the transfer.
     - ``stab`` bench (OTA2 margin in both phases); OTA2's transfer fitted
       at every corner by the model bench's block run, and the fine codes it
       moves (``fine_codes_moved_pct``).
   * - R8
     - Comparator offsets of 15 mV add to the quantization error, which the
       plan's budget left out.
     - serious
     - Budget rebalanced to 222 µV with distortion held to 80 µV.
     - Model SNDR row, the worst of five draws of offsets at σ = 15 mV
       from fixed seeds; its own budget line.
   * - R9
     - OTA1 with a 60 MHz crossover and 60° needs 24 ns to settle to 0.05 %,
       more than the 20.8 ns left at ss_hot.
     - serious
     - OTA1 crossover of at least 90 MHz at ss_hot with its real load, phase
       margin of 65° to 75°.
     - ``settle`` bench at every corner.
   * - R10
     - OTA2's feedback factor is larger in P1 than in P2, so a loop checked
       only in the transfer phase can lose 20° in the other.
     - serious
     - Stability is checked in both phases and each row takes the lower
       figure.
     - ``stab`` bench.
   * - R11
     - A 288-period whole run at 21 s a period takes 100 minutes, which CI
       cannot afford.
     - serious
     - 16 warm-up periods from a settled state, a timed 10-period run of the
       first netlist, bench minutes set to twice the measured run, planted
       faults on short benches.
     - The timing run recorded in the README; the whole bench's minutes.
   * - R12
     - The fine range absorbs 43.75 mV of threshold error at the comparators
       that see V1, not 50 mV.
     - minor
     - None to the circuit; the true margin is stated.
     - ``tests/test_model.py`` (±40 mV absorbed at -6 and 0 dBFS); the model
       bench prints the fine error with 50 mV at -6 and 0 dBFS at every
       corner, reported in the datasheet.
   * - R13
     - A stray ±1 V term in the transfer equation would put W at 1.45 V.
     - minor
     - The transfer is W += 8 V1 − 3.2 Y1 − 0.4 (2C − 3).
     - ``tests/test_residue.py``, one transfer worked by hand.
   * - R14
     - OTA1's leak is 0.61/A0, not 0.5/A0, and the transfer gain error had
       no budget line.
     - minor
     - Budget lines corrected.
     - Model SNDR row, with the pole, the gain and the DAC error of stage 1
       fitted at every corner from the extracted integrator's block run.
   * - R15
     - The SNDR of a 128-sample record spreads from 56 to 71 dB with the
       record's phase on an ideal modulator, so a 60 dB row would fail one
       ideal run in five.
     - serious
     - Sine-fit and Hann estimator; function rows at 52 dB (tt) and 48 dB
       (every corner); the binding SNDR is the model's.
     - ``tests/test_spectrum.py`` and the ideal-spread test in
       ``tests/test_codes.py``; function rows.

3. Findings of the second review
================================

The cases of the second review came from reading the plan and the
specification, with nothing simulated. Each was then checked against the
circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - At −3 dBFS a −66 dBc third harmonic from the input switch and OTA1 is
       200 µV against the 80 µV budget. A model without signal-path
       nonlinearity still reports 65.7 dB where the true figure is 62.9 dB,
       and no other row catches it.
     - serious
     - The model must take the extracted integrator's transfer error against
       input and output level at each corner, and use a tone below 400 kHz so
       that the third harmonic falls in band.
     - Model bench: the extracted integrator's block run fits cubic terms
       in the input (sampling switch) and the output (OTA1 swing) at every
       corner, and the SNDR tone is at 362 kHz.
   * - S2
     - A common-mode injection at FB only reaches the tail of the input pair.
       The CMFB loop stays closed inside the OTA, so a CMFB loop with 20° of
       margin would pass the 45° rows.
     - serious
     - The OTA brings out its CMFB control output (CMO) and the controlled
       gates (CMI) as ports, joined one level up in the integrator's and
       residue's callers.
     - ``stab`` bench, injecting between CMO and CMI for ``cm1_pm_deg`` and
       ``cm2_pm_deg``.

4. Findings of the review of the first cut
==========================================

The first whole-circuit cut was reviewed on its netlists, its benches and the
waveforms of a clean-clone CI run, with extra whole runs of 24 periods under
other integration settings. Figures in the last column are from the run
they name, or else from ``signoff sim`` runs of the commit that closed each
finding, on the schematic unless marked extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - OTA1 settles to 0.051 to 0.25 % against 0.05 %, slewing 80 µA into
       1 pF. OTA2's transfer fits to a gain of 0.927 to 0.977 at the end of
       P2, still decaying with a 7 to 13 ns time constant, which costs 3 to
       4 dB at −3 dBFS.
     - serious
     - OTA1 and OTA2 are cells of their own. OTA1 has 200 µA output branches
       and wider integrator switches; OTA2 a 1.6 mA tail, 200 µA branches and
       l=1 PMOS cascodes. The P1 margins are held by a 1.5 pF load on V1 and
       by 0.85 pF a side switched onto W in P1 alone, which moves no charge
       into Cf (an earlier 1 pF on the fine-DAC tops multiplied OTA2's offset
       18.6 times per transfer).
     - CI run of commit 1636ffc: ``settle`` 0.004 to 0.019 % on the
       extracted integrator; ``stab`` OTA1 62.1 to 69.1° (extracted), OTA2
       64.1 to 80.0°. The new ``xfer`` bench and its ``transfer`` row
       (0.5 %) still miss at tt, ss_hot and ss_cold (0.60 to 1.41 %), a
       static error of OTA2's gain at the W swing, and stand in
       ``signoff/pending``. Residue row of the whole bench.
   * - F2
     - With trapezoidal integration at a 0.2 ns step limit, 1 coarse decision
       in 23 disagrees with V1 by 23 mV; at 0.5 ns 8 in 23, at 1 ns 19 in 23.
     - serious
     - Gear integration at a 0.25 ns limit, chosen against runs at half the
       step (tt over 25 transfers, ff_cold over 5, where 0.5 ns was not
       converged). Every latch starts decided.
     - Project row ``decisions``: Q1 and coarse decisions more than 30 mV on
       the wrong side of their threshold, held at 0 at every corner;
       ``tests/test_decisions.py``.
   * - F3
     - The whole run takes 42.5 CPU-min at tt and about 60 at ff_cold, and CI
       70 min of wall time; a converged setting costs more.
     - serious
     - Warm-up cut from 16 to 4 periods from a latched start. The logic
       (620 MOSFETs) was found at its minimum for its timing, and device
       bypass gave a false operating point. Looser trtol, chgtol, abstol and
       bypass in the transient alone were each compared over 24 record
       periods, and each left a coarse latch hung or W off by more than
       0.5 mV. The drawn integrator's extraction is simulated with its
       parallel fingers joined, which keeps the run as long as on the
       schematic.
     - Not met: the run time stands in ``signoff/pending`` and the README
       with its run.
   * - F4
     - Two 0.01 Ω straps in the ladder are ideal elements inside the IP.
     - minor
     - The end taps are the reference pins.
     - Ladder netlist; ``comp`` bench.
   * - F5
     - Both OTA common modes within 20 mV of VCM only after 2.39 µs at
       ss_cold, against 2.0 µs.
     - serious
     - A low-Vt cascode-bias follower and a start-up injector on VBNC. OTA1
       has 40 % of its bottom current under CMFB, low-Vt CMFB switches and
       267 fF refresh capacitors, and rests within 6 mV of VCM. OTA2's CMFB
       control still moves too slowly after power-up.
     - Not met: ``startup`` reads 3.3 to 4.0 µs in the CI run of commit
       1636ffc and stands in ``signoff/pending`` with its attempts.

5. Findings of the review of the second and third releases
==========================================================

The drawn integrator, the model, the recombination logic and the datasheet
were reviewed on their netlists, benches, scripts and the run folders of a
clean-clone CI run. The whole runs were read against the model's block fits
by stepping the model's stage 1 one sample at a time from the circuit's own
V1, input and Y1. Figures in the last column are from the runs they name.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The stage-1 fit is made against the measured reference (0.79914 V at
       ss_hot) and the model stepped with 0.8 V, so every unit of Y1 carried
       the gain times 0.86 mV.
     - serious
     - The model takes VREF from the block run (stage 1) and from the
       stage-2 block run (stage 2).
     - ``tests/test_model.py``: a synthetic block run on a dropped reference
       steps back to its fit's rms, and more than ten times that on 0.8 V;
       the model bench prints ``stage1_step_uv`` beside the fit's rms at
       every corner; ``model_agreement`` row.
   * - G2
     - The whole bench read the input at the P1E crossing of VDD/2, later
       than Cs holds it, and the replay integrated that slope error (1.09 mV
       a step at ss_hot).
     - serious
     - Six transfers of the stage-1 block run ramp their input through P1 at
       ±4 mV/ns, and the fit finds how long before the read instant Cs holds
       the input (1.43 ns at ss_hot, 0.61 ns at tt, 0.28 ns at ff_cold); the
       replay reads the whole run's input that much earlier. The whole bench
       prints ``replay_step_uv`` beside ``agree_pct``.
     - ``tests/test_blockfit.py`` (the delay of a synthetic run comes back,
       both signs) and ``tests/test_whole_post.py`` (the input read a period
       early and late); ``model_agreement`` row at every corner: 0.41, 0.97,
       0.59 and 0.50 % at tt, ss_hot, ss_cold and ff_cold in the clean-clone
       CI run of commit 52b4a72, with one-step errors of 28, 81, 137 and
       76 µV against block fits of 19, 74, 114 and 15 µV.
   * - G3
     - The start-up figure was the last entry into the window and never
       checked that the common mode stayed inside; W was loaded by a fixed
       200 fF.
     - serious
     - The bench samples both common modes 2 ns before each P1 and each P2
       fall and prints the time after which every sample stays within
       20 mV to the end of a 3.5 µs run, or the run's length where none
       does. W and V1 carry the 20 comparator input networks on their own
       phases.
     - ``startup`` row: 3.15 to 3.50 µs on the OTA2 of commit 67875a6;
       1.80, 1.90, 2.00 and 1.80 µs at tt, ss_hot, ss_cold
       and ff_cold, met, on the OTA2 of G6 in the clean-clone CI run of commit
       52b4a72.
   * - G4
     - The stability bench measured four loops under the same names, so a
       failed measurement kept another loop's crossover.
     - serious
     - Each loop's crossover and margin are cleared before its measures, and
       a loop whose gain does not fall through unity between 1 kHz and
       10 GHz prints a margin of 0.
     - Phase-margin rows. With OTA2's feedback opened by 1 TΩ in a copy of
       the tt deck, the bench printed ``ota2_pm_deg = 0`` and OTA1's margin
       unchanged (69.1°); the old deck printed −124.1°, OTA1's crossover
       carried over.
   * - G5
     - OTA2 and the residue integrator carried no wire loads.
     - serious
     - Loads scaled from OTA1's extraction (folding nodes, outputs, tail,
       summing nodes, C1's and the fine DAC's top plates) are in OTA2 and
       the residue integrator, marked as estimates, and OTA2 is sized for
       them: a 2 mA tail at l = 0.5, 64 input fingers, l = 2 NMOS cascodes.
     - Every row that holds OTA2 in the clean-clone CI run of commit
       52b4a72: OTA2's margin 66.9 to 71.8°, CMFB2's 62.0 to
       68.9°, the model's SNDR 64.31 to 65.49 dB, the residue 0.53 to
       0.96 LSB, start-up 1.80 to 2.00 µs, power 9.65 mW at tt; the transfer stays pending (design failures,
       'OTA2 too slow under its estimated loads').
   * - G6
     - OTA2's CMFB gates are 190 times its refresh capacitors, so its
       common mode starts slowly and ripples.
     - serious
     - CMFB sources of l = 0.5 hold the control to about 1.2 pF; a 1/40
       copy of the amplifier on VCMI gives their refresh level; the
       refresh capacitors' outer plates pass through 6 µm low-Vt
       transmission gates and their inner plates through minimum
       complementary switches; the cascode bias runs at 20 µA.
     - ``startup`` row (G3) and the CMFB2 margin row in the clean-clone CI
       run of commit 52b4a72; design failures, 'Start-up slower than its
       window'.
   * - G7
     - The transfer mismatch row ran at tt with a reason that is not true.
     - minor
     - The row runs its 20 samples with fast devices at 85 °C and 1.62 V,
       where OTA2's offset spreads most, and states that cause.
     - ``transfer_mismatch`` row (0.20 to 6.45 % there in the clean-clone
       CI run of commit 52b4a72), pending with ``transfer``.
   * - G8
     - The CI run took 87 min and 484 CPU-min on 8 cores, which a 2-core
       machine cannot carry in 120 min.
     - serious
     - The clock generator's delay chains became single RC ramps and the
       kit's multi-finger drivers one instance each, which took a quarter
       to a third off the whole run's transient on the same machine and
       load. The stability bench lost its separate operating points, the
       comparator search alters W on its sources, and the integrator's own
       settle takes a shorter settled reference. Every bench's minutes are
       set from measured runs.
     - Clean-clone CI run of commit 67875a6: 26 min 19 s and 135 CPU-min on
       8 cores; of commit 52b4a72, with OTA2's loads and new common-mode
       loop, 33 min 31 s and 168.5 CPU-min, with each bench's share, in the
       README. The whole run's time stays open until CI meets 30 minutes on
       two cores.
   * - G9
     - The finger merge joined fingers across subcircuits and dropped
       parameters it did not key on.
     - minor
     - Fingers join within their own subcircuit, and any parameter other
       than w, l and the junction areas stops the merge.
     - ``tests/test_merge_fingers.py``: two subcircuits, nf, sa and delvto,
       a MIM with a junction area, a nested subcircuit.
   * - G10
     - The error budget split stage 1's pole and cubic into lines the block
       run never showed and printed one resolution for every line.
     - minor
     - Pole and output cubic form one line; each line's rise is paired with
       the ideal model of the same seed and carries its own resolution, two
       standard errors of its mean over the draws. Units, offsets and noise
       are drawn from independent streams.
     - ``tests/test_model.py`` (a curved stage 1 shows in its line alone;
       offsets and units of one seed uncorrelated over 1,000 seeds); model
       bench budget.
   * - G11
     - A full-scale input followed by Y1 = 0 settles to 0.086 % at ss_cold:
       the coarse comparators track V1 through weak mid-rail gates.
     - serious
     - Coarse V1 switches four times wider, zero drive decoded before P2,
       VCM PMOS doubled.
     - Both settle benches, both steps, every corner.

6. Findings of the review of the decimation filter's plan
==========================================================

The decimation filter's plan (structure, taps, word widths, rounding, valid
timing and its figures from the model) was reviewed before its logic was
written, by one reviewer who had taken no part in it and was given only the
specification, the filter's requirements and the plan. The reviewer
recomputed the taps' responses, the folded bands, the largest values and the
valid timing with scripts of its own. The severities are those of the
review: high would miss a requirement or give a wrong word, medium would
make a figure or a document wrong, low is a matter of clarity.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The plan passed the restart of a pin change to the filter one clock
       after the pin register saw it, and did not tie that clock to the
       word that the change disturbs. Read one way, the disturbed word is
       counted as the first good word, and an output whose span starts
       there (one phase in four) is flagged with an error of up to 1 LSB.
     - medium
     - The restart is registered at the P1D rise where the new pins first
       weigh a word, so it reaches the filter with exactly that word, and
       the filter leaves the word taken with a restart out of its count.
       The model states the rule as spans that hold no disturbed word.
     - ``logic_pin_changes`` case: changes in all four decimation phases
       and a change lasting two clocks. Copies of the back end with the
       restart one clock early and one clock late each fail 52 decimated
       words there (Icarus runs of 2026-12-22);
       ``tests/test_cases.py`` checks flagged words after a change against
       a clean stream at the new pins.
   * - D2
     - The SNDR comparison named no window. With a rectangular window the
       20 MS/s record's shaped noise leaks into the band and the change
       reads +0.35 dB on average, +0.97 dB at worst over 20 seeds.
     - medium
     - Both records go through the project's sine-fit SNDR estimator, whose
       residual is Hann-windowed; the datasheet says so.
     - ``tests/test_spectrum.py`` (the estimator); decimation bench.
   * - D3
     - The plan gave 12 and 16 tap bits, which do not hold the centre taps
       2048 and 32768 as signed numbers.
     - medium
     - The bits are the taps' scale, 2^12 and 2^16. The centre taps are
       shifts in the logic, and the side taps are written as masks of
       their signed digits in 32-bit parameters.
     - ``tests/test_decimator.py`` (impulse response at every phase against
       the taps); logic bench.
   * - D4
     - The plan put 0.0059 of the unshaped noise in band. The figure is
       pi^4 / (5 * 8^5) = 5.9e-4, about -32 dB.
     - medium
     - Corrected in the datasheet.
     - Datasheet, 'Decimation filter'.
   * - D5
     - The plan's case against a sinc cascade said that a sinc^8 reaches
       80 dB at 3.75 MHz; it gives 79.6 dB, and a sinc^9 is needed, with
       7.7 dB of droop at 1.25 MHz.
     - low
     - Corrected in the datasheet.
     - Datasheet, 'Decimation filter'.
   * - D6
     - The eight tones of the chain's ripple miss the filter's own extremes
       (highest at 1.165 MHz, lowest at 1.25 MHz): they read 0.00043 dB
       of the taps' 0.00090 dB peak to peak.
     - low
     - The chain's ripple is the tones' largest deviation plus the taps'
       peak-to-peak ripple on a 2001-point grid, a bound on the whole.
     - Decimation bench, ``ripple_db``.
   * - D7
     - The plan's line 0 was not tied to a clock edge.
     - low
     - Line 0 is the first P1D rise with reset low; word i is registered at
       line i + 2 and decimated word m at line 4m + 8.
     - Datasheet port table; every logic case.

The reviewer found sound, with its own numbers: the taps' DC gain and
Nyquist zeros, the rejection (91.3 dB for HB1 from 8.75 MHz, 85.4 dB for HB2
from 3.75 MHz, 87.0 dB for the cascade over both folded bands), the passband
deviation of 0.00056 dB from DC, the structured bound (largest first-stage
value 98510 and largest word 104150 at pins FF/FF, 30546 at the design
pins, against 138224 from the plain L1 bound), the sums' widths, the
rounding's cost (0.014 dB at 70 dB), the decimation phase and the first
valid word (m = 11, words 1 to 47).

After the review, the flow's first run of the plan's logic gave 75,000 um^2
and a 15 CPU-min flow, because the flow keeps a product with a constant as a
general multiplier. The taps became shifts and adds of their signed digits,
each stage keeps its two input parities in separate lines, and the guard
bits between the stages were dropped (G = 0), which moved the SNDR change at
-3 dBFS from -0.003 to -0.026 dB in the decimation bench, against the
+-0.2 dB limit. The widths in the datasheet are those of the built logic.
