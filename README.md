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
MOS, `cap_mim_m3_1` and `res_high_po`. The leaf blocks are `bootstrap`, `ota`,
`comparator`, `ladder` and `bias`; `integrator`, `residue`, `flash`,
`clockgen`, `daclogic` and the top cell `amants` assemble them.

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

Every figure below is from the schematic on transistors, with junction areas
and estimated wire and plate loads, in the run of `make test` (`signoff run
signoff/amants.toml`) on commit 82da39b in a clean clone, which ended
`SIGNOFF OPEN`. The power figures off tt are printed by the same whole runs,
whose power row is judged at tt alone. The corners
are tt (27 °C, 1.8 V), ss_hot (85 °C, 1.62 V), ss_cold (-40 °C, 1.62 V) and
ff_cold (-40 °C, 1.98 V); the noise row is taken at 85 °C at every corner.
Rows that the model, the logic or the layout must give are not built yet and
stand in `signoff/pending` with the rows missed here.

| row (bench) | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| SNDR of the 128-sample record, dB (whole) | ≥ 52 at tt, ≥ 48 | 60.0 | 55.7 | 61.0 | 57.4 | met |
| fine code against its residue, LSB (whole) | ≤ 1 | 0.515 | 0.701 | 1.130 | 0.791 | missed at ss_cold |
| power, mW (whole) | ≤ 10 at tt | 5.37 | 4.69 | 4.59 | 6.10 | met |
| OTA1 phase margin, lower phase, ° (stab) | ≥ 60 | 76.9 | 69.8 | 65.5 | 75.7 | met |
| OTA2 phase margin, lower phase, ° (stab) | ≥ 60 | 72.5 | 73.9 | 70.7 | 70.4 | met |
| CMFB1 phase margin, ° (stab) | ≥ 45 | 87.1 | 89.0 | 89.9 | 91.4 | met |
| CMFB2 phase margin, ° (stab) | ≥ 45 | 75.0 | 71.1 | 77.2 | 78.0 | met |
| integrator settling error, % (settle) | ≤ 0.05 | 0.119 | 0.182 | 0.255 | 0.051 | missed |
| input-referred noise in band at 85 °C, µVrms (noise, estimate from .noise and kT/C) | ≤ 90 | 63.9 | 54.7 | 54.7 | 72.1 | met |
| start-up of both OTA common modes, µs (startup) | ≤ 2 | 1.78 | 1.93 | 2.39 | 1.78 | missed at ss_cold |
| smallest clock gap, ns (clocks, project row) | ≥ 0.5 | 1.65 | 1.80 | 1.74 | 1.07 | met |
| comparator offset sigma, 40 samples, mV (comp) | ≤ 15 | 4.35 | 4.01 | 4.04 | 4.78 | met |

The whole runs are noiseless transients of 16 + 128 periods of a -6 dBFS,
781.25 kHz sine; power counts the supply and the four reference sources.
The settling error is slew-limited (see the design failures, 4.6). The
binding SNDR of 64 dB comes from the model, which is not built yet.

## 4. Use

Two commands cover normal use:

```
make sim     # the whole modulator on transistors at tt, printing its figures
make test    # what CI runs: the measurement tests, then signoff run
```

`make bench BENCH=comp CORNER=ss_cold` runs one bench at one corner.

The sign-off tool `signoff` is required; it is installed on the project's
machines and is not part of this repository. Only a last line of
`SIGNOFF PASS` from `signoff run signoff/amants.toml` means that the design is
signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the list of rows not met and parts not built yet, which CI
prints. CI passes on OPEN or PASS and fails on FAIL or ERROR.

The measurement code (rawfile reading, code capture and decoding,
recombination, the sine-fit SNDR and the residue figure) lives in `amants/`
with its tests in `tests/`. ngspice, Python 3 with NumPy, and pytest are
needed; `.ci/run` installs the Python packages.

## 5. Run time

The whole-modulator bench is the longest run. Ten periods of the whole
netlist at tt on one ngspice thread took 3 min 14 s of wall time (3 min 12 s of
CPU), about 30 s of which is reading the netlist and two operating points;
this sets about 15.5 s a period. The bench uses ngspice's KLU solver and a
0.2 ns step limit. An earlier netlist of the same size took 10 min 3 s for
ten periods with the default solver and a 1 ns limit, and 3 min 3 s with KLU;
the 1 ns limit was then found too coarse for the strobes (see the design
failures, 4.5). The full run of 16 + 128 periods took 42.5 min of CPU
at tt and about 60 min at ff_cold (65 min in the CI run); the bench is
allowed 90 minutes, about twice the tt run. The ff_cold run exceeds the
40 minutes a corner that the plan budgeted.

That CI run (`bash .ci/run` on 8 cores, empty HOME) took 70 min 14 s of wall
time and 277 min of CPU: the four whole runs in parallel set it, the ff_cold
one at about 65 minutes. This misses the specification's aim of 30 minutes
for CI; the whole bench is the reason, and it stays within CI's 120-minute
limit.

## 6. Documents

- `doc/design_review.rst`: the findings of the plan's reviews, their fixes and
  the tests or runs that cover them.
- `doc/failures.rst`: each design failure met, with its cause and fix.
