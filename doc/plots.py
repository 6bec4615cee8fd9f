# ==============================================================================
# plots.py   datasheet curves from a sign-off run
# ==============================================================================
"""Draws the datasheet's curves from the run folders of a signoff run: the
model's spectrum at -3 dBFS and its SNDR against input level from the tt
model bench's block parameters, and the whole circuit's recombined output
from the tt whole run. Usage:

    python3 doc/plots.py MODEL_FOLDER WHOLE_FOLDER [OUTPUT_FOLDER]
"""

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                     # noqa: E402
import numpy as np                                                  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from amants import model                                            # noqa: E402

LENGTH = 32768
CYCLES = 593
SIZE = (6.4, 3.6)


def spectrum_db(y):
    """Hann-windowed spectrum in dB of full scale (a full-scale sine reads 0)."""
    window = np.hanning(len(y) + 1)[:-1]
    power = np.abs(np.fft.rfft(window * y)) ** 2 / (np.sum(window) ** 2 / 4)
    return 10 * np.log10(power / model.FULL_SCALE ** 2 + 1e-30)


def model_spectrum(params, folder):
    x = model.tone(-3, CYCLES, LENGTH, extra=1)
    y = model.output(model.simulate(x, params, 1))[:LENGTH]
    frequency = np.fft.rfftfreq(LENGTH, 1 / model.SAMPLE_RATE)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.semilogx(frequency[1:] / 1e6, spectrum_db(y)[1:], lw=0.5)
    ax.axvline(1.25, color="k", ls="--", lw=0.8)
    ax.set(xlabel="frequency (MHz)", ylabel="dBFS", ylim=(-160, 5),
           title=f"Model at tt, -3 dBFS at {CYCLES / LENGTH * 20e3:.0f} kHz, {LENGTH} samples")
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(folder / "model_spectrum.png", dpi=100)


def model_sndr_level(params, folder):
    levels = np.arange(-70.0, 0.5, 2.0)
    sndr = [model.sndr_db(params, level, LENGTH, CYCLES, 1) for level in levels]
    ideal = [model.sndr_db(model.IDEAL, level, LENGTH, CYCLES, 1) for level in levels]
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(levels, ideal, "--", lw=1, label="ideal")
    ax.plot(levels, sndr, "o-", ms=3, lw=1, label="tt parameters, seed 1")
    ax.axhline(64, color="k", lw=0.6)
    ax.set(xlabel="input level (dBFS)", ylabel="SNDR in 1.25 MHz (dB)",
           title="Model SNDR against input level")
    ax.grid(True, lw=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(folder / "model_sndr_level.png", dpi=100)


def whole_output(whole_folder, folder):
    import whole_post
    from amants import rawfile
    from amants.codes import bits, crossings, recombine, sample, thermometer, y1_value

    data = rawfile.read(whole_folder / "whole.raw")
    time = data["time"]
    vdd = float(np.median(data["v(vdd_source)"]))
    captures = crossings(time, data["v(p1d)"], vdd / 2, +1)[-(whole_post.RECORD + 1):]

    def code(name):
        return bits(sample(time, data[f"v({name})"], captures), vdd)

    y1 = y1_value(high=code("y1d1"), low=code("y1d0"))
    coarse = thermometer([code(f"c{k}") for k in range(3)])
    fine = thermometer([code(f"f{j}") for j in range(15)])
    y = recombine(y1, coarse, fine)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.step(np.arange(len(y)), y, where="post", lw=0.8, label="recombined output Y")
    ax.plot(np.arange(len(y)), 0.8 * y1[1:], ".", ms=3, label="VREF Y1")
    ax.set(xlabel="sample", ylabel="V (differential)",
           title="Whole circuit at tt, -6 dBFS, extracted integrator")
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    fig.savefig(folder / "whole_output.png", dpi=100)


def main():
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    model_folder, whole_folder = Path(sys.argv[1]), Path(sys.argv[2])
    folder = Path(sys.argv[3]) if len(sys.argv) > 3 else Path(__file__).parent
    blocks = json.loads((model_folder / "model.json").read_text())["blocks"]
    params = model.from_blocks(blocks, 1)
    model_spectrum(params, folder)
    model_sndr_level(params, folder)
    whole_output(whole_folder, folder)


if __name__ == "__main__":
    main()
