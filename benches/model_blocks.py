# ==============================================================================
# model_blocks.py   block runs and fits for the modulator model
# ==============================================================================
"""Runs the decks in benches/model on the corner's header and netlist, fits
the two integrators' transfers, counts the capacitor units and writes
blocks.json in the run folder. Any failed run, missing figure or unfit
sample set ends the bench with a non-zero exit."""

import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from amants import blockfit, rawfile                               # noqa: E402
from amants.codes import crossings, sample                          # noqa: E402

DECKS = ROOT / "benches" / "model"
RESIDUE_FILE = ROOT / "cells" / "residue.spice"
FLASH_FILE = ROOT / "cells" / "flash.spice"

# instances that each transfer bench leaves out of a cell
FINE_COMPARATORS = r"XF\d+"
V1_COMPARATORS = r"XQ1[HL]|XC\d\w*"
FINE_DAC_BITS = r"XF\d+"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

# ------------------------------------------------------------------------------
# Timing of the bench sources
# ------------------------------------------------------------------------------
# CLK rises at every multiple of PERIOD; P1E falls about 25 ns later and P2
# ends just after the next CLK rise. Inputs move in mid-P2, codes just after
# the P2 fall, where Q1's and the fine comparators' latches move them.
PERIOD = 50e-9
EDGE = 0.1e-9
INPUT_MOVE = 40e-9 - PERIOD
CODE_MOVE = 1.5e-9
READ_AFTER = 30e-9

# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------
# Stage 1: (X, Y1). One warm-up period takes V1 from its start at -0.4 V to
# zero, then 16 transfers take V1 to nine levels over -0.6..+0.6 V, twice to
# each end, with X at nine levels and every Y1 at several V1.
STAGE1_TRANSFERS = [
    (0.8, 0),
    (0.4, 0), (-0.8, 0), (-0.8, 0), (0.8, 0), (-0.6, 0), (0.6, 1), (0.2, 0), (-0.4, -1),
    (0.0, -1), (-0.8, -1), (-0.6, 0), (0.4, -1), (-0.2, 0), (0.6, 0), (0.8, 1), (-0.4, 0),
]

# Stage 2: (V1, Y1, C, F of the transfer before). Each of the four warm-up
# changes cancels its fine step, so W starts the record near zero. OTA2's
# common mode starts 0.25 V below VCM at ss_cold and 0.39 V above at ff_cold,
# and is within 35 mV after the fourth. The fine codes sit up to three codes
# off W, so W - f spreads beyond one fine step and the hold and the fine DAC
# are separable from the gain. D takes eight sizes up to 0.48 V, both signs,
# and W stays within 0.42 V.
STAGE2_TRANSFERS = [
    (0.04375, 0, 2, 7), (0.04375, 0, 2, 7), (0.04375, 0, 2, 7), (0.04375, 0, 2, 7),
    (-0.48, -1, 1, 7), (0.20, 1, 0, 4), (-0.09, 0, 1, 5), (0.11, 0, 2, 7), (0.28, 1, 0, 13),
    (-0.03, 0, 1, 10), (-0.28, -1, 3, 7), (0.58, 1, 3, 2), (0.56, 1, 3, 10), (-0.37, -1, 2, 8),
]
STAGE1_WARMUP = 1
STAGE2_WARMUP = 4

# common-mode limits: at an operating point, and at every transfer's reads,
# where OTA2's moves up to 70 mV with the swing at ff_cold
CM_TOLERANCE = 0.2
CM_READ_TOLERANCE = 0.1

# temperature of the noise row, the fallback where the corner's own fails
NOISE_HOT = 85.0


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------
def fill(template_name, values):
    text = (DECKS / template_name).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BenchError(f"{template_name}: no value for {', '.join(sorted(set(left)))}")
    return text


def pwl(points):
    pairs = [f"{time:.6g} {value:.6g}" for time, value in points]
    lines = [" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return "\n+ ".join(lines)


def steps(levels, move):
    """A level a period; level k takes over at k*PERIOD + move, over EDGE."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        points.append((index * PERIOD + move, points[-1][1]))
        points.append((index * PERIOD + move + EDGE, level))
    return points


def code_sources(nets):
    """Logic sources from 0/1 levels, scaled to the corner's VDD."""
    lines = []
    for net, levels in nets.items():
        lines.append(f"V{net.upper()} {net}_level 0 pwl({pwl(steps(levels, CODE_MOVE))})")
        lines.append(f"E{net.upper()} {net} 0 {net}_level 0 {{vdd}}")
    return "\n".join(lines)


def cell_part(path, cell, dropped):
    """The cell in path as CELL_part, without the instances that dropped
    matches, and with the file's other subcircuits as they are."""
    kept, skipping, inside = [], False, False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] or words[:1] == [".SUBCKT"]:
            inside = words[1].lower() == cell
        elif words[:1] in ([".ends"], [".ENDS"]):
            inside = False
        if line.startswith("+"):
            if not skipping:
                kept.append(line)
            continue
        skipping = inside and re.match(rf"({dropped})\s", line, re.IGNORECASE) is not None
        if not skipping:
            kept.append(line)
    text = "\n".join(kept)
    text, count = re.subn(rf"^\.subckt {cell} ", f".subckt {cell}_part ", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise BenchError(f"{path}: no .subckt {cell}")
    return text


def gated_codes(nets, gates):
    """Code levels, and DAC drives that pass each level's AND in its phase."""
    lines = []
    for net, levels in nets.items():
        lines.append(f"V{net.upper()} {net}_level 0 pwl({pwl(steps(levels, CODE_MOVE))})")
    for drive, (inverse, phase, inputs) in gates.items():
        product = " * ".join([f"v({phase})"] + [f"v({net}_level)" for net in inputs])
        lines.append(f"B{drive.upper()} {drive} 0 v = {product}")
        lines.append(f"B{inverse.upper()} {inverse} 0 v = v(vdd) - {product}")
    return "\n".join(lines)


def q1_levels(codes):
    """H, HB, L, LB of Q1 for each Y1: H is V1 above +0.2 V, L above -0.2 V."""
    high = [1 if y1 > 0 else 0 for y1 in codes]
    low = [0 if y1 < 0 else 1 for y1 in codes]
    return {"h": high, "hb": [1 - bit for bit in high], "l": low, "lb": [1 - bit for bit in low]}


def stop_time(count):
    return f"{(count * PERIOD + READ_AFTER) * 1e9:.6g}n"


def run_deck(folder, name, text):
    """Runs one deck in folder/name. Returns (log, cpu_seconds)."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log_path = folder / f"{name}.log"
    # wait4 gives this run's own CPU time, while the other run goes on
    try:
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
    except OSError as problem:
        raise BenchError(f"{name}: ngspice did not run: {problem}") from None
    code = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime
    if code != 0:
        raise BenchError(f"{name}: ngspice exited with {code} (see {log_path})")
    # ngspice falls back to a transient operating point, which drops every .ic
    if "transient op started" in log.lower():
        raise BenchError(f"{name}: the operating point failed (see {log_path})")
    for line in log.splitlines():
        lowered = line.lower()
        if ("error" in lowered and "redefinition" not in lowered) or "aborted" in lowered \
                or "simulation interrupted" in lowered or "timestep too small" in lowered:
            raise BenchError(f"{name}: '{line.strip()}' (see {log_path})")
    return log, cpu


def figures(log, names, source):
    """The 'name = value' lines that a deck echoes or measures, each required."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{source}: no value printed for {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"{source}: {name} = {found[name]} is not a number") from None
        if not np.isfinite(value):
            raise BenchError(f"{source}: {name} is {value}")
        values[name] = value
    return values


def within(value, low, high, what):
    if not low <= value <= high:
        raise BenchError(f"{what} = {value:.4g} lies outside {low:g}..{high:g}")


def waves(folder, name, vectors):
    path = Path(folder) / name / f"{name}.raw"
    try:
        data = rawfile.read(path)
    except (OSError, rawfile.RawFileError) as problem:
        raise BenchError(f"{name}: {problem}") from None
    missing = [vector for vector in vectors if vector not in data]
    if missing:
        raise BenchError(f"{name}: {', '.join(missing)} not in {path}")
    return data


def edges(data, name, count, rising, share, after=None):
    """count edges of a phase at share of VDD, one a period, each the first
    after the matching instant of after when given."""
    vdd = float(np.median(data["v(vdd_source)"]))
    found = crossings(data["time"], data[f"v({name})"], share * vdd, +1 if rising else -1)
    if after is not None:
        index = np.searchsorted(found, np.asarray(after)[:count])
        if np.any(index >= len(found)):
            raise BenchError(f"{name} has no edge after each of {count} instants")
        found = found[index]
    if len(found) < count:
        raise BenchError(f"{len(found)} {name} edges, {count} needed")
    found = found[:count]
    spacing = np.diff(found)
    if len(spacing) and np.max(np.abs(spacing - PERIOD)) > 0.05 * PERIOD:
        raise BenchError(f"{name} edges are not one a period")
    return found


def check_start(data, name):
    """A failed operating point starts the transient from a collapsed supply."""
    vdd = float(np.median(data["v(vdd_source)"]))
    start = float(data["v(vdd)"][0])
    if start < vdd - 0.05:
        raise BenchError(f"{name}: VDD starts at {start:.3f} V, its source is at {vdd:.3f} V")


# ------------------------------------------------------------------------------
# Stage 1
# ------------------------------------------------------------------------------
def measure_stage1(folder, header, netlist, cm_start=0.75, transfers=STAGE1_TRANSFERS,
                   warmup=STAGE1_WARMUP, step="0.5n"):
    """Transfers of the integrator in the netlist; returns (stage1, cpu_seconds)."""
    inputs = [float(x) for x, _ in transfers]
    codes = [int(y1) for _, y1 in transfers]
    values = {
        "HEADER": header, "NETLIST": netlist, "ROOT": ROOT,
        "INP_PWL": pwl((time, 0.9 + 0.5 * x) for time, x in steps(inputs, INPUT_MOVE)),
        "INN_PWL": pwl((time, 0.9 - 0.5 * x) for time, x in steps(inputs, INPUT_MOVE)),
        "CODES": code_sources(q1_levels(codes)),
        "FLASH": cell_part(FLASH_FILE, "flash", FINE_COMPARATORS),
        "RESIDUE": cell_part(RESIDUE_FILE, "residue", FINE_DAC_BITS),
        "CM_START": f"{cm_start:.6g}",
        "STOP": stop_time(len(transfers)),
        "STEP": step,
    }
    log, cpu = run_deck(folder, "stage1", fill("stage1.sp", values))
    data = waves(folder, "stage1", ["time", "v(vdd_source)", "v(vdd)", "v(p1e)", "v(p2e)",
                                    "v(v1p)", "v(v1n)", "v(vrefp)", "v(vrefn)"])
    check_start(data, "stage1")
    time = data["time"]
    reads = edges(data, "p1e", len(transfers) + 1, rising=False, share=0.5)
    ends = edges(data, "p2e", len(transfers), rising=False, share=0.9, after=reads)
    v1 = sample(time, data["v(v1p)"] - data["v(v1n)"], reads)
    common = sample(time, 0.5 * (data["v(v1p)"] + data["v(v1n)"]), reads[warmup:])
    worst = float(np.max(np.abs(common - 0.9)))
    within(worst, 0, CM_READ_TOLERANCE, "stage1: largest V1 common-mode error at the reads")
    vref = float(np.mean(sample(time, data["v(vrefp)"] - data["v(vrefn)"], ends[warmup:])))

    samples = [[inputs[n], codes[n], float(v1[n]), float(v1[n + 1])]
               for n in range(warmup, len(transfers))]
    try:
        fit = blockfit.fit_stage1(samples, vref)
    except blockfit.FitError as problem:
        raise BenchError(f"stage1: {problem}") from None
    return {**fit, "vref": vref, "cm_error_v": worst, "samples": samples}, cpu


# ------------------------------------------------------------------------------
# Stage 2
# ------------------------------------------------------------------------------
def measure_stage2(folder, header, netlist, cm_start=0.75, transfers=STAGE2_TRANSFERS,
                   warmup=STAGE2_WARMUP, step="0.5n", ratios=blockfit.IDEAL_RATIOS):
    """Transfers of the residue integrator; returns (stage2, cpu_seconds).
    The change and the fine step are taken by the drawn ratios, so that the
    fit holds OTA2's own share of the transfer."""
    levels = [float(v1) for v1, _, _, _ in transfers]
    codes = [int(y1) for _, y1, _, _ in transfers]
    coarse = [int(c) for _, _, c, _ in transfers]
    fine = [int(f) for _, _, _, f in transfers]

    nets = q1_levels(codes)
    for bit in range(3):
        nets[f"c{bit}"] = [1 if code > bit else 0 for code in coarse]
        nets[f"c{bit}b"] = [0 if code > bit else 1 for code in coarse]
    for bit in range(15):
        nets[f"f{bit}"] = [1 if code > bit else 0 for code in fine]
        nets[f"fb{bit}"] = [0 if code > bit else 1 for code in fine]
    gates = {"yp": ("ypb", "p2", ["h"]), "yz": ("yzb", "p2", ["hb", "l"]),
             "yn": ("ynb", "p2", ["lb"])}
    for bit in range(3):
        gates[f"cu{bit}"] = (f"cub{bit}", "p2", [f"c{bit}"])
        gates[f"cd{bit}"] = (f"cdb{bit}", "p2", [f"c{bit}b"])
    for bit in range(15):
        gates[f"fu{bit}"] = (f"fub{bit}", "p1d", [f"f{bit}"])
        gates[f"fd{bit}"] = (f"fdb{bit}", "p1d", [f"fb{bit}"])
    values = {
        "HEADER": header, "NETLIST": netlist, "ROOT": ROOT,
        "V1P_PWL": pwl((time, 0.9 + 0.5 * v) for time, v in steps(levels, INPUT_MOVE)),
        "V1N_PWL": pwl((time, 0.9 - 0.5 * v) for time, v in steps(levels, INPUT_MOVE)),
        "CODES": gated_codes(nets, gates),
        "FLASH": cell_part(FLASH_FILE, "flash", V1_COMPARATORS),
        "CM_START": f"{cm_start:.6g}",
        "STOP": stop_time(len(transfers)),
        "STEP": step,
    }
    log, cpu = run_deck(folder, "stage2", fill("stage2.sp", values))
    data = waves(folder, "stage2", ["time", "v(vdd_source)", "v(vdd)", "v(p1e)", "v(p2e)", "v(v1p)",
                                    "v(v1n)", "v(wp)", "v(wn)", "v(vrefp)", "v(vrefn)"])
    check_start(data, "stage2")
    time = data["time"]
    holds = edges(data, "p1e", len(transfers), rising=False, share=0.5)
    ends = edges(data, "p2e", len(transfers), rising=False, share=0.9, after=holds)
    common = sample(time, 0.5 * (data["v(wp)"] + data["v(wn)"]), ends[warmup - 1:])
    worst = float(np.max(np.abs(common - 0.9)))
    within(worst, 0, CM_READ_TOLERANCE, "stage2: largest W common-mode error at the reads")
    v1 = sample(time, data["v(v1p)"] - data["v(v1n)"], holds)
    w = sample(time, data["v(wp)"] - data["v(wn)"], ends)
    vref = float(np.mean(sample(time, data["v(vrefp)"] - data["v(vrefn)"], ends)))

    change = blockfit.stage2_change(v1, codes, coarse, vref, ratios)
    returned = blockfit.fine_level(fine, vref, ratios)
    samples = [[float(change[n]), float(w[n - 1]), float(returned[n]), float(w[n])]
               for n in range(warmup, len(transfers))]
    try:
        fit = blockfit.fit_stage2(samples)
    except blockfit.FitError as problem:
        raise BenchError(f"stage2: {problem}") from None
    return {**fit, "vref": vref, "cm_error_v": worst, "samples": samples}, cpu


# ------------------------------------------------------------------------------
# OTA gains and noise
# ------------------------------------------------------------------------------
def measure_gains(folder, header, netlist):
    """Open-loop DC gains of OTA1 and OTA2; returns (gains, cpu_seconds)."""
    log, cpu = run_deck(folder, "gain", fill("gain.sp", {"HEADER": header, "NETLIST": netlist}))
    values = figures(log, ["ota1_cm_v", "ota2_cm_v", "ota1_gain_db", "ota2_gain_db", "io1_v", "io2_v"], "gain")
    for ota in ("ota1", "ota2"):
        within(values[f"{ota}_cm_v"], 0.9 - CM_TOLERANCE, 0.9 + CM_TOLERANCE, f"gain: {ota} output common mode")
        within(values[f"{ota}_gain_db"], 20, 140, f"gain: {ota} DC gain in dB")
    for node in ("io1", "io2"):
        within(values[f"{node}_v"], 0.3, 1.2, f"gain: bias reference {node}")
    return values, cpu


def measure_noise(folder, header, netlist, temperature=None):
    """First-stage in-band input noise in uVrms, at the header's temperature or
    at the one given; returns (noise, cpu_seconds)."""
    name = "noise" if temperature is None else f"noise_{temperature:g}c"
    setting = "" if temperature is None else f".temp {temperature:g}"
    log, cpu = run_deck(folder, name, fill("noise.sp", {"HEADER": header, "NETLIST": netlist,
                                                       "TEMP": setting}))
    values = figures(log, ["cm_out_v", "ktc_uv", "inband_uv"], name)
    within(values["cm_out_v"], 0.9 - CM_TOLERANCE, 0.9 + CM_TOLERANCE, f"{name}: V1 common mode at the operating point")
    within(values["ktc_uv"], 1, 1000, f"{name}: kT/C of Cs in uVrms")
    within(values["inband_uv"], values["ktc_uv"], 10000, f"{name}: in-band noise in uVrms")
    return {"noise_uv": values["inband_uv"], "ktc_uv": values["ktc_uv"], "noise_temp_c": temperature}, cpu


def measure_noise_or_hot(folder, header, netlist, corner_temperature):
    """The noise at the corner's temperature. Where its operating point fails
    (the extracted integrator held in P2 at -40 C), the noise row's 85 C is
    taken instead, which reads higher than any colder corner would."""
    try:
        noise, cpu = measure_noise(folder, header, netlist)
        noise["noise_temp_c"] = corner_temperature
        return noise, cpu
    except BenchError as problem:
        noise, cpu = measure_noise(folder, header, netlist, NOISE_HOT)
        noise["noise_note"] = f"at {NOISE_HOT:g} C, because at the corner's own: {problem}"
        return noise, cpu


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
def count_capacitors(netlist, residue_file=RESIDUE_FILE):
    try:
        return blockfit.count_units(Path(netlist).read_text(), Path(residue_file).read_text())
    except (OSError, ValueError) as problem:
        raise BenchError(f"capacitors: {problem}") from None


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = str(Path(os.environ["SIGNOFF_HEADER"]).resolve())
        netlist = str(Path(os.environ["SIGNOFF_NETLIST"]).resolve())
    except KeyError as missing:
        raise SystemExit(f"model_blocks: {missing} is not set") from None
    folder.mkdir(parents=True, exist_ok=True)
    try:
        corner_temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise SystemExit("model_blocks: SIGNOFF_TEMP is not a temperature") from None

    try:
        capacitors = count_capacitors(netlist)
        gains, cpu_gain = measure_gains(folder, header, netlist)
    except BenchError as problem:
        raise SystemExit(f"model_blocks: {problem}") from None

    # both transients at once, the noise run after the shorter one; every
    # failure is reported, not only the first
    failures = []

    def attempt(job, *arguments):
        try:
            return job(folder, header, netlist, *arguments)
        except BenchError as problem:
            failures.append(str(problem))
            return None, 0.0

    with ThreadPoolExecutor(max_workers=1) as pool:
        first = pool.submit(attempt, measure_stage1, gains["io1_v"])
        stage2, cpu2 = attempt(measure_stage2, gains["io2_v"], STAGE2_TRANSFERS, STAGE2_WARMUP,
                               "0.5n", blockfit.drawn_ratios(capacitors))
        noise, cpu_noise = attempt(measure_noise_or_hot, corner_temperature)
        stage1, cpu1 = first.result()
    if failures:
        raise SystemExit("model_blocks: " + "; ".join(failures))

    # every ngspice run, a failed noise attempt included
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = {"stage1": cpu1, "stage2": cpu2, "gain": cpu_gain, "noise": cpu_noise,
           "all": children.ru_utime + children.ru_stime}
    if "noise_note" in noise:
        print(f"model_blocks: noise {noise['noise_note']}", file=sys.stderr)
    blocks = {
        **gains,
        "stage1": stage1,
        "stage2": stage2,
        **noise,
        "capacitors": capacitors,
        "cpu_s": cpu,
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp": os.environ.get("SIGNOFF_TEMP", ""),
        "vdd": os.environ.get("SIGNOFF_VDD", ""),
    }
    (folder / "blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")

    printed = {
        "ota1_gain_db": gains["ota1_gain_db"],
        "ota2_gain_db": gains["ota2_gain_db"],
        "stage1_leak_ppm": 1e6 * (1 - stage1["pole"]),
        "stage1_gain": stage1["gain"],
        "stage1_dac_uv": 1e6 * stage1["dac"],
        "stage1_x3": stage1["x3"],
        "stage1_v3": stage1["v3"],
        "stage1_offset_uv": 1e6 * stage1["offset"],
        "stage1_fit_rms_uv": stage1["fit_rms_uv"],
        "stage2_hold": stage2["hold"],
        "stage2_fine": stage2["fine"],
        "stage2_gain": stage2["gain"],
        "stage2_d3": stage2["d3"],
        "stage2_offset_uv": 1e6 * stage2["offset"],
        "stage2_fit_rms_uv": stage2["fit_rms_uv"],
        "noise_uv": noise["noise_uv"],
        "noise_temp_c": noise["noise_temp_c"],
        "cs_ci": capacitors["cs_ci"],
        "c1_cf": capacitors["c1_cf"],
        "blocks_cpu_s": cpu["all"],
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
