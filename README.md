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
writes `build/gds/integrator.gds`, and `make extraction` extracts it with
Magic through `signoff extract` and joins the parallel fingers of that
netlist into instances with m (`layout/merge_fingers.py`), which every
modulator bench that holds the integrator simulates. Nothing built is
committed. The integrator measures 78,024 µm² and is clean in Magic's and
KLayout's DRC and matched by netgen (run of commit 1636ffc).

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

The figures below come from the run of `bash .ci/run` on commit 0020c7f in a
clean clone with an empty HOME, whose `signoff run signoff/amants.toml` ended
`SIGNOFF OPEN` (every failing row is in `signoff/pending`) and whose `signoff
run signoff/integrator.toml` ended `SIGNOFF PASS`. The datasheet
(`doc/datasheet.rst`) gives every row of that run with its source, the error
budget and the model's parameters at each corner. In the whole, settle, stab,
noise and startup benches the integrator is the drawn layout's extraction by
Magic with its parallel fingers joined; those rows are marked extracted. The
model's rows come from the Python model, parameterised at each corner by
block runs of the extracted integrator and the schematic residue integrator. The
other blocks are schematics on transistors with junction areas and estimated
wire and plate loads. The gain bench simulates OTA1's and OTA2's schematics,
and the transfer bench holds no integrator. The corners are tt (27 °C,
1.8 V), ss_hot (85 °C, 1.62 V), ss_cold (-40 °C, 1.62 V) and ff_cold (-40 °C,
1.98 V); the noise row is taken at 85 °C at every corner. The power figures
off tt are printed by the same whole runs, whose power row is judged at tt
alone.

| row (bench) | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| SNDR at -3 dBFS, dB (model, worst of 5 draws) | ≥ 64 | 65.12 | 64.55 | 64.96 | 64.79 | met |
| peak SNDR, dB (model, stretch row) | ≥ 67 at tt | 69.18 | 68.20 | 68.70 | 68.02 | met |
| model against transistors, % of FS (whole, extracted) | ≤ 2 | 0.87 | 2.19 | 1.87 | 0.49 | missed at ss_hot |
| SNDR of the 128-sample record, dB (whole, extracted) | ≥ 52 at tt, ≥ 48 | 57.5 | 58.1 | 56.6 | 58.7 | met |
| fine code against its residue, LSB (whole, extracted) | ≤ 1 | 0.547 | 0.589 | 0.931 | 0.494 | met |
| Q1 and coarse decisions over 30 mV wrong, count (whole, extracted, project row) | 0 | 0 | 0 | 0 | 0 | met |
| power, mW (whole, extracted) | ≤ 10 at tt | 8.24 | 7.17 | 6.94 | 9.37 | met |
| integrator settling error, % (settle, extracted) | ≤ 0.05 | 0.0188 | 0.0040 | 0.0094 | 0.0074 | met |
| integrator settling error, % (integrator's own sign-off, Magic's extraction unjoined) | ≤ 0.05 | 0.0190 | 0.0038 | 0.0094 | 0.0110 | met |
| OTA1 phase margin, lower phase, ° (stab, extracted) | ≥ 60 | 69.1 | 67.6 | 62.1 | 64.8 | met |
| OTA2 phase margin, lower phase, ° (stab) | ≥ 60 | 76.3 | 80.0 | 64.1 | 69.5 | met |
| CMFB1 phase margin, ° (stab, extracted) | ≥ 45 | 88.1 | 85.7 | 83.6 | 89.9 | met |
| CMFB2 phase margin, ° (stab) | ≥ 45 | 84.2 | 84.3 | 83.5 | 83.8 | met |
| input-referred noise in band at 85 °C, µVrms (noise, extracted, estimate from .noise and kT/C) | ≤ 90 | 73.0 | 64.4 | 64.4 | 81.2 | met |
| start-up of both OTA common modes, µs (startup, extracted) | ≤ 2 | 3.68 | 3.31 | 3.84 | 3.95 | missed |
| stage-2 transfer error, % (xfer, project row) | ≤ 0.5 | 0.60 | 1.41 | 0.86 | 0.36 | missed |
| stage-2 transfer error, 20 mismatch samples, % (xfer, project row) | ≤ 0.5 | 0.24 to 3.17 | | | | missed |
| OTA1 open-loop gain, dB (gain, project row) | ≥ 66 | 72.3 | 69.4 | 72.3 | 73.3 | met |
| OTA2 open-loop gain, dB (gain, project row) | ≥ 66 | 70.7 | 70.3 | 72.1 | 70.4 | met |
| input switch HD3, full scale, dBc (bootlin, project row) | ≤ -80 | -106.8 | -106.6 | -111.8 | -96.8 | met |
| smallest clock gap, ns (clocks, project row) | ≥ 0.5 | 1.65 | 1.80 | 1.74 | 1.07 | met |
| comparator offset sigma, 40 samples, mV (comp) | ≤ 15 | 4.35 | 4.01 | 4.04 | 4.78 | met |

The recombination logic's rows have no process corner; they were printed by
the same run.

| row (bench) | limit | figure | status |
|---|---|---|---|
| failing outputs of the Icarus bench against the model's cases (logic_bench) | 0 | 0 | met |
| outputs unknown after reset (logic_bench) | 0 | 0 | met |
| route violations of the routed block (logic_flow, sky130hd) | 0 | 0 | met |
| setup slack at 20 MHz, slow corner, 5 % derate, ns (logic_flow) | ≥ 0 | 1.950 | met |
| hold slack, slow corner, ns (logic_flow) | ≥ 0 | 0.788 | met |
| setup slack, fast corner, ns (logic_flow) | ≥ 0 | 2.204 | met |
| hold slack, fast corner, ns (logic_flow) | ≥ 0 | 0.115 | met |

The bench's Y1 slip case fails 327 of its 514 outputs, as it must.

The whole runs are noiseless transients of 4 + 128 periods of a -6 dBFS,
781.25 kHz sine; power counts the supply and the four reference sources.
The record's SNDR was 63.7 to 66.7 dB in the CI run of commit c2e0b53
(integrator schematic, OTA2's P1 load on the fine-DAC tops), and is 56.6 to
58.7 dB here. On 128 samples this estimate spreads over about 15 dB with the
record's phase even for an ideal modulator, and the fine codes of a run move
with ngspice's charge tolerance (design failures, 'Fine codes depend on the
charge tolerance'), so the row shows only that the second stage cancels E1;
the binding SNDR of 64 dB comes from the model. Its rows are the worst of
five draws of comparator offsets at the specification's 15 mV and of the MIM
units, over 32768 samples of a 362 kHz tone at -3 dBFS, and its error budget
is in the datasheet. The model agrees with the transistors within 2 % at tt
but not at ss_hot, where the replay reads the input about 1.5 ns after Cs
holds it and its DAC reference differs from the whole circuit's (design
failures, 'Replay of the whole run off by 0.57 mV a step'). The residue at
ss_cold rose from 0.727 to 0.931 LSB when the extraction replaced the
schematic, within its limit; its cause has not been analysed. Start-up misses on OTA2's CMFB, which
holds W at VDD until about 2.5 µs after the ramp starts, while OTA1 now
enters its window at 1.63 to 1.78 µs. The transfer misses on OTA2's gain at
the W swing, and under mismatch on OTA2's offset, which the capacitors reset
onto its summing node multiply about 9 times (design failures, 'Stage-2
transfer short of its 0.5 %' and 'OTA2's offset multiplied by the fine-DAC top
load'). Every row not met, and every part not built, stands in
`signoff/pending`.

The drawn integrator is 78,024 µm² with 9,350 fF of extracted wiring
capacitance; its layout fault (a dropped via row under the body taps) is
caught by LVS. The comparator fault (its preamplifier pair at minimum size)
reads 35.8 to 36.3 mV of offset sigma and is caught by the comparator row.
The model's fault (one segment too many in C1's zero part, so that C1/Cf is
8.5) must fail the model's SNDR row, and the logic's fault (Y1 registered
twice) must fail the logic bench; the CI run caught all three faults of the
modulator's configuration.

## 4. Use

These commands cover normal use:

```
make sim        # the whole modulator on transistors at tt, printing its figures
make layout     # the first integrator's GDS in build/gds
make extraction # its extraction with the fingers joined, for the modulator's benches
make test       # what CI runs: the measurement tests, the layout, then both sign-off runs
make crossings  # each block's shortest bench at the corner crossings, outside CI
make logic      # the recombination's Icarus testbench on the model's code streams
make flow       # the recombination through the kit's stock OpenROAD flow, timed
make cases      # rewrites the testbench's cases from the model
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

The model (`amants/model.py`), the fits of its block runs
(`amants/blockfit.py`) and the measurement code (rawfile reading, code
capture and decoding, recombination, the sine-fit SNDR, the harmonic fit, the
residue figure and the decision check) live in `amants/` with their tests in
`tests/`. The model bench (`benches/model_bench.py`) runs the block decks of
`benches/model/` on the corner's netlist through `benches/model_blocks.py`
and then the model; the whole bench (`benches/whole_run.py`) runs
`benches/whole.sp` and replays the model's stage 1 on it. The recombination
is `rtl/recombine.sv`, with its Icarus testbench in `rtl/tb/`, its cases in
`tests/cases/` (written by `scripts/write_cases.py` from the model) and its
flow in `flow/`. ngspice, Icarus, Yosys, OpenROAD with the flow in
`$FLOW_HOME`, Python 3 with NumPy and the klayout module, and pytest are
needed; `.ci/run` installs the Python packages. `doc/tables.py` and
`doc/plots.py` (which needs matplotlib) write the datasheet's tables and
curves from a sign-off run.

## 5. Run time

The whole-modulator bench is the longest run. It integrates with Gear at a
0.25 ns step limit, chosen against runs at half the step (design failures,
'Coarse codes wrong in the whole modulator'), and starts with every latch
decided, so 4 warm-up periods precede the 128-period record. Looser trtol,
chgtol and abstol, and device bypass in the transient alone, were compared
with it over 24 record periods on 2026-12-21, and each left a coarse latch
hung or W off by more than 0.5 mV (design failures, 'Whole run too costly,
and no looser setting holds'). The drawn integrator's extraction holds
1,081 MOSFETs and 106 MIM units, one a drawn finger or unit; joined into 104
instances, it kept a 28-period run at tt at 11.4 min against 10.9 min with
the schematic. The whole bench is a command (`benches/whole_run.py`) that
runs a short stage-1 block run of the same netlist beside the long run, for
the model's replay; it is allowed 110 minutes, and the stability bench 60,
because its operating point with the extraction once took 8 min of gmin
stepping at ff_cold.

The model bench's block runs took 5.2 (ss_hot) to 7.9 (ff_cold) CPU-min a
corner in the command runs of 2026-12-21, against the 5 CPU-min aimed at, and
the model itself about half a minute; its planted fault reruns it at every
corner. The recombination's flow took about 5 minutes of wall time on two
cores, and its Icarus bench a few seconds.

The clean-clone CI run of commit 0020c7f (`bash .ci/run` on 8 cores, empty
HOME) took 86 min 57 s of wall time: 4,594 s on the modulator's rows, of
which the four whole runs set most, and 590 s on its three planted faults;
the
run of commit 1636ffc, before the model and the logic, took 80 min 27 s and
384 CPU-min, with whole runs of about 47 CPU-min (ss_hot) to 62 (ff_cold).
This misses the specification's aim of 30 minutes, and the whole run misses
its own aim of 30 CPU-min at the slowest corner; both stand in
`signoff/pending`. On a 2-core machine the same CPU total would exceed CI's
120-minute limit.

## 6. Documents

- Amants MASH 1-1 delta-sigma modulator, datasheet (`doc/datasheet.rst`): the
  IP's pins, characteristics over corners, error budget, model and
  recombination logic, each figure marked model, schematic or extraction.
- Amants design review of the plan (`doc/design_review.rst`): the findings of the plan's
  reviews, their fixes and the tests or runs that cover them.
- Amants design failures (`doc/failures.rst`): each design failure met, with
  its cause and fix.
- Amants corner crossings (`doc/crossings.rst`): the blocks' short benches at
  the corner crossings.
