# ==============================================================================
# plots_decimation.py   decimation filter curves from its bit-true model
# ==============================================================================
"""Draws the filter's magnitude response from its taps and the spectrum of
its decimated words at -3 dBFS, from the modulator model at the decimation
bench's design values. Usage:

    python3 doc/plots_decimation.py [OUTPUT_FOLDER]
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                     # noqa: E402
import numpy as np                                                  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import decimation_bench                                             # noqa: E402
from amants import decimator                                        # noqa: E402

SIZE = (6.4, 3.6)
FULL_SCALE_WORD = decimation_bench.DESIGN_PIN ** 2


def finish(fig, ax, labels, path):
    xlabel, ylabel, title = labels
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    fig.tight_layout()
    fig.savefig(path, dpi=100)


def response(folder):
    frequency = np.linspace(0, decimator.INPUT_RATE / 2, 4001)
    gain = 20 * np.log10(np.abs(decimator.response(frequency)) + 1e-12)
    fig, ax = plt.subplots(figsize=SIZE)
    for low, high in decimator.folded_bands():
        ax.axvspan(low / 1e6, high / 1e6, color="0.9")
    ax.axvspan(0, 1.25, color="#dde8f5")
    ax.plot(frequency / 1e6, gain, lw=1)
    ax.axhline(-80, color="r", lw=0.8, ls="--")
    ax.set_xlim(0, 10)
    ax.set_ylim(-140, 5)
    finish(fig, ax, ("input frequency (MHz)", "gain (dB)",
                     "Decimation filter, HB1 and HB2 at 20 MS/s (bit-true taps)"),
           folder / "decimation_response.png")


def spectrum(folder):
    _, words = decimation_bench.records(decimation_bench.LEVEL_DBFS, decimation_bench.CYCLES)
    window = np.hanning(len(words) + 1)[:-1]
    power = np.abs(np.fft.rfft(window * words)) ** 2 / (np.sum(window) ** 2 / 4)
    level = 10 * np.log10(power / FULL_SCALE_WORD ** 2 + 1e-30)
    frequency = np.arange(len(level)) * decimator.OUTPUT_RATE / len(words)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.axvspan(0, 1.25, color="#dde8f5")
    ax.plot(frequency / 1e6, level, lw=0.6)
    ax.set_xlim(0, decimator.OUTPUT_RATE / 2e6)
    ax.set_ylim(-160, 5)
    finish(fig, ax, ("frequency (MHz)", "dBFS (Hann)",
                     "Decimated words at 5 MS/s, -3 dBFS, model at design values"),
           folder / "decimation_spectrum.png")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc"
    response(folder)
    spectrum(folder)


if __name__ == "__main__":
    main()
