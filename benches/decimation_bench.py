#!/usr/bin/env python3
# ==============================================================================
# decimation_bench.py   decimation filter figures from the bit-true model
# ==============================================================================
"""The modulator model at its design values drives the bit-true filter. It
prints the whole chain's passband ripple from coherent tones and the taps, the
taps' own ripple and the rejection of the folded bands, the SNDR of
the decimated words less the in-band SNDR of the 20 MS/s words at -3 dBFS
and at the level of peak SNDR, and the sums and words that leave their
widths over the largest streams that the recombination can give."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from amants import decimator, model, spectrum  # noqa: E402
from amants.codes import words  # noqa: E402

# ------------------------------------------------------------------------------
# Model and records
# ------------------------------------------------------------------------------
# design values, comparator offsets drawn at the specification's sigma, and
# the first stage's thermal noise budget
DESIGN = replace(model.with_offsets(model.IDEAL, seed=1), noise_uv=90.0)
SEED = 1
LENGTH = 8192
CYCLES = 149
LEAD = 4 * decimator.SPAN
DESIGN_PIN = 0x80
LEVEL_DBFS = -3.0
PEAK_LEVELS = np.arange(-12.0, 0.5, 1.0)
RIPPLE_TONES = (1, 31, 101, 199, 293, 401, 457, 509)
EXTREME_PINS = ((0x80, 0x80), (0xFF, 0xFF), (0x01, 0xFF), (0xFF, 0x01))
RANDOM_LENGTH = 4096


class BenchError(RuntimeError):
    pass


def records(level_dbfs, cycles):
    """The last LENGTH recombined words at the design pins and the last
    LENGTH / 4 decimated words of one run, so both hold the same tone
    coherently and the filter is full."""
    x = model.tone(level_dbfs, cycles, LENGTH, extra=LEAD)
    codes = model.simulate(x, DESIGN, SEED)
    recombined = words(codes["y1"], codes["coarse"], codes["fine"], DESIGN_PIN, DESIGN_PIN)
    decimated = decimator.decimate(recombined)
    if decimated.overflows:
        raise BenchError(f"{decimated.overflows} sums left their widths on a {level_dbfs} dBFS tone")
    if len(decimated.words) < LENGTH // decimator.FACTOR:
        raise BenchError("the run is too short for the decimated record")
    return recombined[-LENGTH:], decimated.words[-(LENGTH // decimator.FACTOR):]


def sndr_pair(level_dbfs):
    full, decimated = records(level_dbfs, CYCLES)
    # both through the Hann-windowed sine-fit estimator, so that the 20 MS/s
    # record's shaped noise does not leak into its band
    inband = spectrum.sndr_db(full, CYCLES, LENGTH // (2 * model.OSR))
    after = spectrum.sndr_db(decimated, CYCLES, len(decimated) // 4)
    return inband, after


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def chain_ripple_db():
    """Largest deviation of the chain's gain, input volts to decimated word,
    from its gain at the lowest tone, plus the taps' own peak-to-peak ripple,
    since the tones can miss the taps' extremes."""
    # full scale is +-alpha_hat beta_hat words
    amplitude = DESIGN_PIN * DESIGN_PIN * 10 ** (LEVEL_DBFS / 20)
    gains = []
    for cycles in RIPPLE_TONES:
        _, decimated = records(LEVEL_DBFS, cycles)
        _, power = spectrum.sine_fit(decimated, cycles)
        gains.append(20 * np.log10(np.sqrt(2 * power) / amplitude))
    gains = np.array(gains)
    return float(np.max(np.abs(gains - gains[0])) + decimator.ripple_db()), gains


def stress_streams(rng):
    """Codes and pins: the largest positive and negative middle and output
    values at each pin pair, and random codes."""
    for alpha_pin, beta_pin in EXTREME_PINS:
        for node in ("middle", "output"):
            for sign in (1, -1):
                yield decimator.extreme_codes(node, sign), alpha_pin, beta_pin
        yield {"y1": rng.integers(-1, 2, RANDOM_LENGTH), "coarse": rng.integers(0, 4, RANDOM_LENGTH),
               "fine": rng.integers(0, 16, RANDOM_LENGTH)}, alpha_pin, beta_pin


def overflow_figures():
    overflows, middle, peak = 0, 0, 0
    for codes, alpha_pin, beta_pin in stress_streams(np.random.default_rng(SEED)):
        recombined = words(codes["y1"], codes["coarse"], codes["fine"], alpha_pin, beta_pin)
        result = decimator.decimate(recombined)
        overflows += result.overflows
        middle = max(middle, result.middle_peak)
        peak = max(peak, int(np.max(np.abs(result.words))))
    return overflows, middle, peak


def main():
    levels = [sndr_pair(level)[0] for level in PEAK_LEVELS]
    peak_level = float(PEAK_LEVELS[int(np.argmax(levels))])
    inband, after = sndr_pair(LEVEL_DBFS)
    peak_inband, peak_after = sndr_pair(peak_level)
    ripple, _ = chain_ripple_db()
    overflows, middle, peak = overflow_figures()

    print(f"ripple_db = {ripple:.5f}")
    print(f"filter_ripple_db = {decimator.ripple_db():.5f}")
    print(f"rejection_db = {decimator.rejection_db():.2f}")
    print(f"inband_sndr_db = {inband:.3f}")
    print(f"decimated_sndr_db = {after:.3f}")
    print(f"sndr_change_db = {after - inband:.4f}")
    print(f"peak_level_dbfs = {peak_level:.1f}")
    print(f"peak_inband_sndr_db = {peak_inband:.3f}")
    print(f"peak_sndr_change_db = {peak_after - peak_inband:.4f}")
    print(f"overflow_words = {overflows}")
    print(f"largest_middle = {middle}")
    print(f"largest_word = {peak}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, decimator.DecimatorError, ValueError) as error:
        sys.exit(f"decimation_bench: {error}")
