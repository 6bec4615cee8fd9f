# ==============================================================================
# model_bench.py   block runs of a corner, then the modulator model
# ==============================================================================
"""Makes the corner's block runs (benches/model_blocks.py), builds the model's
parameters from them with unit ratios and comparator offsets drawn from fixed
seeds, and prints the SNDR rows, the error budget and the answers to the two
questions of the slow corners: the E1 leak and the fine codes that a slow
residue amplifier moves. With a blocks.json given, only the model runs."""

import json
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from amants import model                                            # noqa: E402

SEEDS = (1, 2, 3, 4, 5)
LEVEL_DBFS = -3.0
LENGTH = 32768
# 362 kHz, so its third harmonic lies in the band
CYCLES = 593
PEAK_LEVELS = np.arange(-12.0, 0.5, 1.0)


def block_runs(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_blocks.py")],
                            cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise SystemExit(f"model: the block runs failed ({result.returncode})")
    return json.loads((folder / "blocks.json").read_text())


def fine_error_lsb(params, level_dbfs, offset):
    """Largest fine error with offset on one Q1 and one coarse threshold and
    no other comparator offset."""
    shifted = replace(params, q1_offsets=(0.0, offset), coarse_offsets=(0.0, 0.0, offset),
                      fine_offsets=(0.0,) * 15)
    codes = model.simulate(model.tone(level_dbfs, CYCLES, LENGTH), shifted, 1)
    return np.max(np.abs(codes["w"] - 0.05 * (2 * codes["fine"] - 15))) / 0.1


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if len(sys.argv) > 1:
        blocks = json.loads(Path(sys.argv[1]).read_text())
    else:
        blocks = block_runs(folder)

    # the block run's own transfers stepped through the model's stage 1
    x, y1, before, after, slope = np.asarray(blocks["stage1"]["samples"], float).T
    held = x - slope * blocks["stage1"]["delay_s"]
    stepped = model.step_rms_uv(held, y1, before, after, model.stage1_parameters(blocks["stage1"]))
    print(f"stage1_step_uv = {stepped:.2f}")

    # SNDR rows: the worst of the seeds at -3 dBFS, the best level at seed 1
    corner = [model.from_blocks(blocks, seed) for seed in SEEDS]
    sndr = [model.sndr_db(p, LEVEL_DBFS, LENGTH, CYCLES, seed) for p, seed in zip(corner, SEEDS)]
    print(f"sndr_db = {min(sndr):.3f}")
    print(f"sndr_mean_db = {np.mean(sndr):.3f}")
    levels = [model.sndr_db(corner[0], level, LENGTH, CYCLES, SEEDS[0]) for level in PEAK_LEVELS]
    print(f"peak_sndr_db = {max(levels):.3f}")
    print(f"peak_level_dbfs = {PEAK_LEVELS[int(np.argmax(levels))]:.1f}")

    # error budget over the draws
    worst = int(np.argmin(sndr))
    budget = model.error_budget(list(zip(corner, SEEDS)), LEVEL_DBFS, LENGTH, CYCLES)
    for name, value in budget.items():
        print(f"{name}_uv = {value:.2f}")

    # the slow residue amplifier's fine codes, and the short transfer at 0.4 V
    stage2 = blocks["stage2"]
    short = 100 * (1 - (stage2["gain"] * 0.4 + stage2["d3"] * 0.4 ** 3) / 0.4)
    print(f"short_transfer_pct = {short:.4f}")
    x = model.tone(LEVEL_DBFS, CYCLES, LENGTH)
    moved, largest = model.codes_moved(model.simulate(x, corner[worst], SEEDS[worst]), corner[worst])
    print(f"fine_codes_moved_pct = {moved:.3f}")
    print(f"fine_codes_moved_max = {largest}")

    # 50 mV on one Q1 and one coarse threshold, beyond the 43.75 mV absorbed
    for level in (-6, 0):
        name = f"fine_error_50mv_{abs(level)}dbfs_lsb"
        print(f"{name} = {fine_error_lsb(corner[0], level, 0.05):.3f}")

    (folder / "model.json").write_text(json.dumps(
        {"sndr_db": sndr, "levels_dbfs": PEAK_LEVELS.tolist(), "level_sndr_db": levels,
         "budget_uv": budget, "blocks": blocks}, indent=1))


if __name__ == "__main__":
    main()
