# Amants

Amants is a 20 MS/s oversampling ADC IP on SKY130 for the baseband of a low-IF
radio receiver. It is a MASH 1-1 delta-sigma modulator that converts a
1.25 MHz channel at an oversampling ratio of 8, from a 1.8 V supply, with a
full scale of 1.6 V peak-to-peak differential. Its second stage is a
noise-shaped two-step quantizer: a 2-bit coarse flash and a 4-bit fine flash
around a residue integrator with a gain of 2 that feeds the fine error back,
so the output error is that of a 6-bit quantizer shaped to second order.

## 1. Block diagram

```
 INP/INN -> bootstrap -> Cs -> OTA1 integrator (Cs/Ci = 0.5) -- V1 --+--> Q1, 2 comparators --> Y1 --+
                          ^  three-level DAC (VREFP/VCM/VREFN) <------+----------------------------+
                                                                       +--> coarse, 3 comparators, taps chosen by Y1 --> C
                                                                       +--> C1 --> OTA2 residue integrator (Cf) -- W
                        DAC on C1 by Y1 and C, fine DAC by F <----- F <--- fine, 15 comparators <---------------+
 ladder (16 x res_high_po) --> thresholds     bias mirror (IBIAS) --> OTAs, preamplifiers
 clockgen, daclogic (sky130_fd_sc_hd cells) --> phases, strobes, switch drives, Y1D register
 Y1D, C, F --> recombination: Y = Y1*VREF + (1 - 1/z)(c + f/beta)/alpha,  alpha = beta = 2
```

Every block is a hand-written SPICE subcircuit in `cells/`, on the kit's 1.8 V
MOS, `cap_mim_m3_1` and `res_high_po`. The leaf blocks are `bootstrap`,
`ota1` and `ota2` (one folded-cascode topology, each with its own sizes),
`comparator`, `ladder` and `bias`; `integrator`, `residue`, `flash`,
`clockgen`, `daclogic` and the top cell `amants` assemble them.

The first integrator (OTA1 with its bias and CMFB, both bootstrapped switches,
the top-plate and DAC switches, and Cs and Ci as 60 units of 100 fF in a
common centroid with a ring of 38 dummies) is drawn by `layout/integrator.py`,
a klayout.db script whose device table follows `cells/ota1.spice`. The input
pair, the cascodes and the current sources are interdigitated. `make layout`
writes `build/gds/integrator.gds`; nothing built is committed. It measures
77,680 µm² and is clean in Magic's and KLayout's DRC and matched by netgen
(run of commit c2e0b53).

![Layout of the first integrator](doc/integrator_layout.png)

## 2. Ports

The top cell `amants` has the following ports.

| port | direction | level |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | 0.9 V common mode, ±0.8 V differential full scale |
| VREFP, VREFN | reference | 1.3 V, 0.5 V |
| VCM | reference | 0.9 V, output common mode and DAC zero |
| VCMI | reference | 0.6 V, OTA input common mode |
| IBIAS | input | 20 µA into the pin |
| CLK | input | 20 MHz, 50 % |
| Y1D1, Y1D0 | output | first-stage code, thermometer |
| C2..C0 | output | coarse code, thermometer |
| F14..F0 | output | fine code, thermometer |
| P1D | output | capture clock: Y1D, C and F are read together at its rise |

## 3. Results

The figures below come from the run of `bash .ci/run` on commit c2e0b53 in a
clean clone with an empty HOME, whose `signoff run signoff/amants.toml` ended
`SIGNOFF FAIL` on the input switch's HD3 at ff_cold alone (see below) and
whose `signoff run signoff/integrator.toml` ended `SIGNOFF PASS`. Every
modulator figure is from the schematic on transistors, with junction areas and
estimated wire and plate loads in the blocks not yet drawn. The drawn
integrator's settling is from its extracted layout; in the modulator's benches
the integrator is still its schematic, now without estimated loads, because
its extraction would make the whole run outlast CI (see 5). The corners are tt
(27 °C, 1.8 V), ss_hot (85 °C, 1.62 V), ss_cold (-40 °C, 1.62 V) and ff_cold
(-40 °C, 1.98 V); the noise row is taken at 85 °C at every corner. The power
figures off tt are printed by the same whole runs, whose power row is judged at
tt alone.

| row (bench) | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| SNDR of the 128-sample record, dB (whole) | ≥ 52 at tt, ≥ 48 | 63.7 | 65.3 | 66.7 | 66.1 | met |
| fine code against its residue, LSB (whole) | ≤ 1 | 0.534 | 0.539 | 0.727 | 0.531 | met |
| Q1 and coarse decisions over 30 mV wrong, count (whole, project row) | 0 | 0 | 0 | 0 | 0 | met |
| power, mW (whole) | ≤ 10 at tt | 8.19 | 7.13 | 6.90 | 9.31 | met |
| integrator settling error, % (settle, schematic) | ≤ 0.05 | 0.0068 | 0.031 | 0.0057 | 0.0032 | met |
| integrator settling error, % (settle, extracted integrator) | ≤ 0.05 | 0.025 | 0.0067 | 0.018 | 0.0027 | met |
| OTA1 phase margin, lower phase, ° (stab) | ≥ 60 | 69.0 | 66.1 | 61.4 | 65.6 | met |
| OTA2 phase margin, lower phase, ° (stab) | ≥ 60 | 67.8 | 72.6 | 69.5 | 62.1 | met |
| CMFB1 phase margin, ° (stab) | ≥ 45 | 86.4 | 85.7 | 98.7 | 89.0 | met |
| CMFB2 phase margin, ° (stab) | ≥ 45 | 78.2 | 73.6 | 66.7 | 79.6 | met |
| input-referred noise in band at 85 °C, µVrms (noise, estimate from .noise and kT/C) | ≤ 90 | 72.8 | 63.1 | 63.1 | 81.8 | met |
| start-up of both OTA common modes, µs (startup) | ≤ 2 | 3.98 | 3.21 | 3.26 | none | missed |
| stage-2 transfer error, % (xfer, project row) | ≤ 0.5 | 0.64 | 1.54 | 0.91 | 0.38 | missed |
| stage-2 transfer error, 20 mismatch samples, % (xfer, project row) | ≤ 0.5 | 2.5 to 46.9 | | | | missed |
| OTA1 open-loop gain, dB (gain, project row) | ≥ 66 | 72.4 | 69.5 | 72.3 | 73.4 | met |
| OTA2 open-loop gain, dB (gain, project row) | ≥ 66 | 70.7 | 70.3 | 72.1 | 70.4 | met |
| input switch HD3, full scale, dBc (bootlin, project row, tightened tolerances, see below) | ≤ -80 | -106.8 | -106.8 | -111.7 | -96.8 | met |
| smallest clock gap, ns (clocks, project row) | ≥ 0.5 | 1.65 | 1.80 | 1.74 | 1.07 | met |
| comparator offset sigma, 40 samples, mV (comp) | ≤ 15 | 4.35 | 4.01 | 4.04 | 4.78 | met |

The whole runs are noiseless transients of 4 + 128 periods of a -6 dBFS,
781.25 kHz sine; power counts the supply and the four reference sources.
At ff_cold the OTA common mode rests 31 mV from VCM and never enters the
start-up window. The transfer misses on OTA2's gain at the W swing, and under
mismatch on OTA2's offset, which the capacitors reset onto its summing node
multiply about 19 times (design failures, 1.16 and 1.18). The HD3 figure at
ff_cold read -73.3 dBc in that CI run (-83.0, -93.4 and -98.9 dBc at the
other corners), which was the bench's numerical floor: the fit's residue was a
staircase of about 0.2 mV from ngspice's default tolerances. The bench now runs
at tighter ones (see the design failures, 2.7), and the figures in the table
come from `signoff sim signoff/amants.toml bootlin` at each corner on the
committed bench, run on 2026-12-21 after that CI run. The binding SNDR of 64 dB
comes from the model, which is not built yet. Every row not met, and every
part not built, stands in `signoff/pending`.

The drawn integrator is 77,680 µm² with 9,265 fF of extracted wiring
capacitance; its layout fault (a dropped via row under the body taps) is
caught by LVS.

## 4. Use

These commands cover normal use:

```
make sim        # the whole modulator on transistors at tt, printing its figures
make layout     # the first integrator's GDS in build/gds
make test       # what CI runs: the measurement tests, the layout, then both sign-off runs
make crossings  # each block's shortest bench at the corner crossings, outside CI
```

`make bench BENCH=comp CORNER=ss_cold` runs one bench at one corner, and
`make picture` renders the layout's PNG in `doc/`.

The sign-off tool `signoff` is required; it is installed on the project's
machines and is not part of this repository. Only a last line of
`SIGNOFF PASS` from `signoff run signoff/amants.toml` and from `signoff run
signoff/integrator.toml` means that the design is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, the list of
rows not met and parts not built yet, which CI prints. CI passes on OPEN or
PASS and fails on FAIL or ERROR.

The measurement code (rawfile reading, code capture and decoding,
recombination, the sine-fit SNDR, the harmonic fit, the residue figure and
the decision check) lives in `amants/` with its tests in `tests/`. ngspice,
Python 3 with NumPy and the klayout module, and pytest are needed; `.ci/run`
installs the Python packages.

## 5. Run time

The whole-modulator bench is the longest run. It integrates with Gear at a
0.25 ns step limit, chosen against runs at half the step (design failures,
4.5), and starts with every latch decided, so 4 warm-up periods precede the
128-period record. On 2026-12-21, 26 periods at tt on one thread took
654 s of CPU with this setting on the netlist before the OTA repair, and the
full run took 48.5 CPU-min at tt and 56.9 at ff_cold with Gear at 0.5 ns. The
bench is allowed 95 minutes.

The clean-clone CI run of commit c2e0b53 (`bash .ci/run` on 8 cores, empty
HOME) took 71 min 31 s of wall time and 347 min of CPU, of which the four
whole runs set the wall time. Read from the process list during that run, the
ss_hot whole run ended first, and the ff_cold one, the slowest, took between 55
and 60 min of CPU. This misses the specification's aim of 30
minutes, and the converged whole run misses its own aim of 30 CPU-min at the
slowest corner; both stand in `signoff/pending`. On a 2-core machine the same
CPU total would exceed CI's 120-minute limit. The extracted integrator holds 869 MOSFETs,
one a drawn finger, where its schematic has 90 instances with m, which would
take the whole modulator from 1,731 to about 2,500 MOSFETs; the modulator's
benches therefore still simulate the integrator's schematic, and that too is
listed.

## 6. Documents

- `doc/design_review.rst`: the findings of the plan's reviews, their fixes and
  the tests or runs that cover them.
- `doc/failures.rst`: each design failure met, with its cause and fix.
- `doc/crossings.rst`: the blocks' short benches at the corner crossings.
