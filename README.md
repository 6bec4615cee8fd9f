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
           --> decimation by 4: half band 20 -> 10 MS/s, half band 10 -> 5 MS/s --> 5 MS/s word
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
| IBIAS | input | 20 µA from a current source whose compliance reaches above VDD. The pin sits at 1.68 V at tt and 1.77 V at ss_cold, above a 1.62 V supply at the slow corners, so a source on VDD, such as a PMOS mirror, cannot bias the macro |
| CLK | input | 20 MHz, 50 % |
| Y1D1, Y1D0 | output | first-stage code, thermometer |
| C2..C0 | output | coarse code, thermometer |
| F14..F0 | output | fine code, thermometer |
| P1D | output | capture clock: Y1D, C and F are read together at its rise |

The back end (`rtl/backend.sv`, the recombination and the decimation filter)
takes Y1D, C and F at the P1D rise with the pins alpha_hat and beta_hat, and
gives the 20 MS/s recombined word and the 5 MS/s decimated word, each with
its valid; its ports and timing are in the datasheet, sections 7 and 8.

## 3. Results

The figures below come from `make signoff` on the tree of commit 9f6a66a,
run on 2026-12-23, whose `signoff run signoff/amants.toml` ended `SIGNOFF
OPEN`, with only the transfer and transfer_mismatch rows failing (both in
`signoff/pending`), the lock check passed and all four planted faults
caught, and whose `signoff run signoff/integrator.toml` ended `SIGNOFF
PASS`. The settling rows are the worse of two full-scale steps, V1 from
-0.4 V to +0.4 V with Y1 = -1 and from -0.4 V to 0 V with Y1 = 0, with the
DAC switches driven by the DAC logic. The model's SNDR keeps 0.11 dB over
its limit at ss_cold. The peak SNDR and the power off tt are read from the
model and whole benches of the same run, where they are printed but not
judged, and the fine codes move between runs
within their known spread (design failures, 'Fine codes depend on the
charge tolerance'). The datasheet (`doc/datasheet.rst`) gives every row of
the run of 52b4a72 with its source, the error budget and the model's
parameters at each corner, and the decimation filter's figures from the
run of a1776dd. The clean-clone CI run of commit 9f6a66a (`bash .ci/run`
with an empty HOME and `../shared` beside it) ended exit 0 in 21 min 50 s
and 113.4 CPU-min (user 6,703 s, system 100 s) on 8 cores, with the same
verdicts.
In the whole, settle, stab,
noise and startup benches the integrator is the drawn layout's extraction by
Magic with its parallel fingers joined; those rows are marked extracted. The
model's rows come from the Python model, parameterised at each corner by
block runs of the extracted integrator and the schematic residue integrator. The
other blocks are schematics on transistors with junction areas and estimated
wire and plate loads; those of OTA2 and the residue integrator are scaled
from the drawn OTA1's extraction. The gain bench simulates OTA1's
and OTA2's schematics, and the transfer bench holds no integrator. The
corners are tt (27 °C, 1.8 V), ss_hot (85 °C, 1.62 V), ss_cold (-40 °C,
1.62 V) and ff_cold (-40 °C, 1.98 V); the noise row is taken at 85 °C at
every corner. The power figures off tt are printed by the same whole runs,
whose power row is judged at tt alone.

| row (bench) | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| SNDR at -3 dBFS, dB (model, worst of 5 draws) | ≥ 64 | 65.53 | 64.70 | 64.11 | 65.23 | met |
| peak SNDR, dB (model, stretch row) | ≥ 67 at tt | 69.36 | 67.91 | 68.39 | 68.82 | met |
| model against transistors, % of FS (whole, extracted) | ≤ 2 | 0.45 | 0.99 | 0.57 | 0.50 | met |
| SNDR of the 128-sample record, dB (whole, extracted) | ≥ 52 at tt, ≥ 48 | 56.6 | 61.2 | 57.6 | 61.1 | met |
| fine code against its residue, LSB (whole, extracted) | ≤ 1 | 0.558 | 0.564 | 0.861 | 0.518 | met |
| Q1 and coarse decisions over 30 mV wrong, count (whole, extracted, project row) | 0 | 0 | 0 | 0 | 0 | met |
| power, mW (whole, extracted) | ≤ 10 at tt | 9.65 | 8.08 | 7.69 | 11.55 | met |
| integrator settling error, % (settle, extracted) | ≤ 0.05 | 0.0172 | 0.0293 | 0.0256 | 0.0067 | met |
| integrator settling error, % (integrator's own sign-off, Magic's extraction unjoined) | ≤ 0.05 | 0.0171 | 0.0295 | 0.0258 | 0.0063 | met |
| OTA1 phase margin, lower phase, ° (stab, extracted) | ≥ 60 | 68.6 | 67.0 | 62.3 | 64.7 | met |
| OTA2 phase margin, lower phase, ° (stab) | ≥ 60 | 69.1 | 71.8 | 67.4 | 66.9 | met |
| CMFB1 phase margin, ° (stab, extracted) | ≥ 45 | 75.7 | 74.3 | 73.4 | 86.3 | met |
| CMFB2 phase margin, ° (stab) | ≥ 45 | 68.9 | 68.4 | 62.0 | 68.2 | met |
| input-referred noise in band at 85 °C, µVrms (noise, extracted, estimate from .noise and kT/C) | ≤ 90 | 73.3 | 65.6 | 65.6 | 81.3 | met |
| both OTA common modes held within 20 mV of VCM after, µs (startup, extracted) | ≤ 2 | 1.80 | 1.90 | 2.00 | 1.80 | met |
| stage-2 transfer error, % (xfer, project row) | ≤ 0.5 | 0.61 | 1.38 | 1.46 | 0.74 | missed |
| stage-2 transfer error, 20 mismatch samples at ff, 85 °C, 1.62 V, % (xfer, project row) | ≤ 0.5 | | | | 0.18 to 6.44 | missed |
| OTA1 open-loop gain, dB (gain, project row) | ≥ 66 | 72.3 | 69.4 | 72.3 | 73.3 | met |
| OTA2 open-loop gain, dB (gain, project row) | ≥ 66 | 73.0 | 72.8 | 73.6 | 72.2 | met |
| input switch HD3, full scale, dBc (bootlin, project row) | ≤ -80 | -106.9 | -106.7 | -111.5 | -96.9 | met |
| smallest clock gap, ns (clocks, project row) | ≥ 0.5 | 1.25 | 1.74 | 1.80 | 0.84 | met |
| comparator offset sigma, 40 samples, mV (comp) | ≤ 15 | 4.86 | 4.26 | 4.25 | 5.55 | met |

The recombination logic's rows have no process corner; they were printed by
the same run.

| row (bench) | limit | figure | status |
|---|---|---|---|
| failing outputs of the Icarus bench against the model's cases (logic_bench) | 0 | 0 | met |
| outputs unknown after reset (logic_bench) | 0 | 0 | met |
| route violations of the routed back end (logic_flow, sky130hd) | 0 | 0 | met |
| setup slack at 20 MHz, slow corner, 5 % derate, ns (logic_flow) | ≥ 0 | 2.815 | met |
| hold slack, slow corner, ns (logic_flow) | ≥ 0 | 0.150 | met |
| setup slack, fast corner, ns (logic_flow) | ≥ 0 | 2.518 | met |
| hold slack, fast corner, ns (logic_flow) | ≥ 0 | 0.047 | met |

The bench's Y1 slip case fails, as it must.

The decimation filter's rows are the project's own; they have no process
corner and were printed by the same run. The first five come from the
filter's bit-true model fed by the modulator model at its design values.

| row (bench) | limit | figure | status |
|---|---|---|---|
| passband ripple of the whole chain, 0 to 1.25 MHz, dB (decimation) | ≤ 0.05 | 0.00141 | met |
| rejection of the bands that fold onto the channel at 5 MS/s, dB (decimation) | ≥ 80 | 87.01 | met |
| decimated SNDR less the in-band SNDR of the same codes, -3 dBFS, dB (decimation) | -0.2 to 0.2 | -0.026 | met |
| the same at the level of peak SNDR, 0 dBFS, dB (decimation) | -0.2 to 0.2 | -0.011 | met |
| sums and words outside their widths, largest streams at design and extreme pins (decimation) | 0 | 0 | met |
| decimated words failing in the Icarus bench against the model (logic_bench) | 0 | 0 | met |

The flow script also prints the routed back end's standard-cell area,
56,188 µm², and the flow's power estimate at 20 MHz with OpenSTA's default
switching activity, 6.16 and 9.16 mW at the slow and fast corners; the
modulator's power row does not count it.

The whole runs are noiseless transients of 4 + 128 periods of a -6 dBFS,
781.25 kHz sine; power counts the supply and the four reference sources. On
128 samples the record's SNDR spreads over about 15 dB with the record's
phase even for an ideal modulator, and the fine codes of a run move with
ngspice's charge tolerance (design failures, 'Fine codes depend on the
charge tolerance'), so the row shows only that the second stage cancels E1;
the binding SNDR of 64 dB comes from the model. Its rows are the worst of
five draws of comparator offsets at the specification's 15 mV and of the MIM
units, over 32768 samples of a 362 kHz tone at -3 dBFS, and its error budget
is in the datasheet. The model steps stage 1 on the reference that its block
run measured and takes the input at the instant Cs holds it, which the block
run finds from six ramped transfers; the whole bench prints the replay's
one-step error beside the agreement (design failures, 'Replay of the whole
run off by 0.57 mV a step').

The start-up bench holds both common modes to a 20 mV window to the end of
a 3.5 µs run, with W and V1 loaded by the flash's input networks. OTA2's
common-mode loop has short CMFB gates (about 1.2 pF against 10 pF before), a
refresh level from a 1/40 copy of the amplifier, and refresh switches that
leave little charge on its floating plates; its cascode bias runs at 20 µA,
so that the bias starts in time at ss_cold, where the row has the least
margin (design failures, 'Start-up slower than its window'). OTA2 is sized
for the estimated wire and plate loads that it and the residue integrator
now carry (design failures, 'OTA2 too slow under its estimated loads'); the
residue row keeps the least margin at ss_cold, short of the 0.8 LSB design
target of the review. The transfer misses on OTA2's gain at the W swing and
its settling under those loads, and under mismatch on OTA2's offset, which
the capacitors reset onto its summing node multiply about 9 times.
Every row not met, and every part not built, stands in `signoff/pending`.

The drawn integrator is 78,024 µm² with 9,350 fF of extracted wiring
capacitance; its layout fault (a dropped via row under the body taps) is
caught by LVS. The comparator fault (its preamplifier pair at minimum size)
is caught by the comparator row. The model's fault (one segment too many in
C1's zero part, so that C1/Cf is 8.5) must fail the model's SNDR row, and
the logic's fault (Y1 registered twice) must fail the logic bench, and the
filter's fault (HB2 truncating in place of rounding) its logic row; the CI
run caught all four faults of the modulator's configuration.

## 4. Use

These commands cover normal use:

```
make sim        # the whole modulator on transistors at tt, printing its figures
make layout     # the first integrator's GDS in build/gds
make extraction # its extraction with the fingers joined, for the modulator's benches
make test       # what CI runs: the measurement tests, the layout, then both sign-off runs
make crossings  # each block's shortest bench at the corner crossings, outside CI
make logic      # the back end's Icarus testbench on the model's code streams
make flow       # the back end through the kit's stock OpenROAD flow, timed
make decimation # the decimation filter's figures from its bit-true model
make taps       # rewrites the filter's integer taps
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
`benches/whole.sp` and replays the model's stage 1 on it. The back end is
`rtl/backend.sv`, which holds the recombination (`rtl/recombine.sv`) and the
decimation filter (`rtl/decimate.sv`, with its taps in
`rtl/decimate_taps.sv` and `amants/taps.py`, both written by
`scripts/write_taps.py`). Its Icarus testbench is in `rtl/tb/`, its cases in
`tests/cases/` (written by `scripts/write_cases.py` from the model) and its
flow in `flow/`. The filter's bit-true model is `amants/decimator.py`, and
the decimation bench (`benches/decimation_bench.py`) prints its figures. ngspice, Icarus, Yosys, OpenROAD with the flow in
`$FLOW_HOME`, Python 3 with NumPy and the klayout module, and pytest are
needed; `.ci/run` installs the Python packages. `doc/tables.py` and
`doc/plots.py` (which needs matplotlib) write the datasheet's tables and
curves from a sign-off run, and `doc/plots_decimation.py` the filter's
curves from its model.

## 5. Run time

The clean-clone CI run of commit 9f6a66a (`/usr/bin/time -v bash .ci/run` on
8 cores, empty HOME) took 21 min 50 s of wall time and 113.4 CPU-min (user
6,703 s, system 100 s). A 2-core machine would need about 57 minutes for
the same work, within CI's 120 but not the specification's aim of 30
minutes. The run of commit a1776dd took 28 min 25 s and 148.9 CPU-min (user
8,815 s, system 121 s); the fall lies within the spread of this machine's
runs, whose settle benches now cost more (below), and is not counted as a
saving. The runs of commits 52b4a72 and e2f7b83, before the decimation
filter, took 33 min 31 s and 30 min 0 s, and 168.5 and 153.6 CPU-min; the
earlier runs of commits 67875a6, ca65c7f and 70c4197 (before OTA2's loads
and its new common-mode loop) took 26 to 35 minutes and 135 to 180 CPU-min.
The table below gives each bench's share as the sum of its runs' wall times
in the run of a1776dd, read from the run folders. The runs went eight at a
time, one ngspice thread each, so a wall time is close to the run's CPU
time; the whole and model benches run two ngspice processes side by side
and use up to twice their wall time in CPU, and the flow runs two threads.

| bench | runs | minutes | aim, CPU-min |
|---|---|---|---|
| whole | 4 | 82.1 (18.8 to 22.2 a corner) | 110 |
| model, and its planted fault | 4 + 4 | 10.0 + 3.2 | 24 |
| comp, and its planted fault | 160 + 160 | 5.7 + 5.5 | 20 |
| startup | 4 | 5.8 | 16 |
| xfer (4 corners and 20 samples) | 24 | 6.3 | 12 |
| integrator's own settle | 4 | 12.0 | 12 |
| stab | 4 | 9.0 | 8 |
| settle | 4 | 7.6 | 6 |
| bootlin | 4 | 4.3 | 4 |
| logic_flow (two threads) | 1 | 4.3 | 8 |
| decimation, logic_bench, noise, gain, clocks, and two logic faults | 16 | 0.5 | 1 |

The decimation filter brought the back end's flow from about 2.4 to 5.7
CPU-min (a flow run of 2026-12-22 on the working tree, measured with
/usr/bin/time). Three changes of the same commits take time off the
modulator's benches with no figure moved beyond its resolution, measured on
an idle machine at tt (`signoff sim` runs and a model bench replay of
2026-12-22, timed with /usr/bin/time): the settle benches set their 0.5 us reference on the
clock source instead of parsing the netlist again (the modulator's settle
from 64 to 55 CPU-s a corner, which also shortened its reference from 2 us,
and the integrator's own from 72 to 66), the comparator's search covers
+-100 mV in 11 runs instead of +-200 mV in 12, with the same 0.1 mV steps
and the same trip points (40 samples at tt from 80 to 73 CPU-s, for the
bench and its planted fault), and the model takes its decision thresholds
out of its sample loop (the model bench's Python from 11.3 to 8.2 CPU-s a
corner, for the bench and its planted fault, with the same results to the
last bit). Together these take about 2.3 CPU-min off a run against the
flow's 3.3, so by these measurements the decimation filter adds about
1 CPU-min to a run. The whole CI run's total fell from 153.6 to 148.9
CPU-min between the clean-clone runs of e2f7b83 and a1776dd, a fall that
lies within the spread of the whole runs between CI runs (82.1 against
88.4 minutes).

Since commit 9f6a66a each settle bench runs two full-scale steps, each with
its own settled reference, through the DAC logic: at ss_cold the
modulator's took 98 CPU-s against 42 before and the drawn integrator's 164
against 90 (signoff sim runs of 2026-12-23, one at a time on an idle
machine), about 8 CPU-min more a run, and no cut elsewhere that keeps the
figures was found; `signoff/pending` records it under the run time.

The stability and settle benches are over their aims in this run; all
together the run stays within the 220 CPU-min of the aim.

The whole-modulator bench integrates with Gear at a 0.25 ns step limit,
chosen against runs at half the step (design failures, 'Coarse codes wrong
in the whole modulator'), and starts with every latch decided, so 4 warm-up
periods precede the 128-period record. Looser trtol, chgtol and abstol, and
device bypass in the transient alone, each left a coarse latch hung or W
off by more than 0.5 mV (design failures, 'Whole run too costly, and no
looser setting holds'). Its cost sits in device loading at the switching
events, so the clock generator's delay chains became single RC ramps and
the kit's multi-finger drivers one instance each; on the same machine and
load this took the transient over 32 periods from 394 to 251 CPU-s at
ss_hot and from 529 to 397 at ff_cold (design failures, 'Delay chains too
costly in the whole run'). The drawn integrator's extraction holds 1,195
MOSFETs and MIM units, one a drawn finger or unit; joined into 104
instances, it runs as fast as the schematic. The whole bench is a command
(`benches/whole_run.py`) that runs a short stage-1 block run of the same
netlist beside the long run, for the model's replay. The stability bench
lost its separate operating points, the comparator search alters W on its
sources at a 0.5 ns step limit, and the integrator's own settle takes a
0.5 µs settled reference; each moved its figure by less than its
resolution. Each bench's minutes in the configurations are about three
times its slowest run. The back end's flow took about 4 minutes of wall
time on two threads, and its Icarus bench and the decimation bench a few
seconds each.

The clean-clone CI runs of commits 0020c7f and f57301f took 87 minutes and
484 CPU-min on the same kind of machine, when the whole runs took 47 to 63
CPU-min each. Before the clock generator changed, the same netlist took 28 CPU-min at
ss_hot and 32 at tt in signoff sim runs on 2026-12-22, with about six other
simulations on the machine. `signoff/pending` keeps the whole run's time
open until CI meets the 30-minute aim on two cores.

## 6. Documents

- Amants MASH 1-1 delta-sigma modulator, datasheet (`doc/datasheet.rst`): the
  IP's pins, characteristics over corners, error budget, model,
  recombination logic and decimation filter, each figure marked model,
  schematic, extraction, logic or flow.
- Amants design review of the plan (`doc/design_review.rst`): the findings of the plan's
  reviews, their fixes and the tests or runs that cover them.
- Amants design failures (`doc/failures.rst`): each design failure met, with
  its cause and fix.
- Amants corner crossings (`doc/crossings.rst`): the blocks' short benches at
  the corner crossings.
