# ==============================================================================
# spectrum.py   sine-fit SNDR of a short record
# ==============================================================================
"""SNDR of a record of a coherent sine: a least-squares fit of the sine at its
known frequency (with offset), the Hann-windowed spectrum of what is left, and
the fitted signal power over the residual power in bins 1 to last_bin."""

import numpy as np


def sine_fit(record, cycles):
    record = np.asarray(record, float)
    n = np.arange(len(record))
    phase = 2 * np.pi * cycles * n / len(record)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    weights, *_ = np.linalg.lstsq(basis, record, rcond=None)
    return basis @ weights, 0.5 * (weights[0] ** 2 + weights[1] ** 2)


def band_power(residual, last_bin):
    """Power in bins 1 to last_bin of the Hann-windowed one-sided spectrum."""
    residual = np.asarray(residual, float)
    window = np.hanning(len(residual) + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(window * residual)) ** 2
    return 2 * spectrum[1:last_bin + 1].sum() / (len(residual) * np.sum(window ** 2))


def sndr_db(record, cycles, last_bin=None):
    record = np.asarray(record, float)
    if record.ndim != 1 or len(record) < 16:
        raise ValueError("the record must be one-dimensional and at least 16 samples long")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds NaN or infinite values")
    last_bin = len(record) // 16 if last_bin is None else last_bin
    if not 0 < cycles <= last_bin:
        raise ValueError("the sine must lie in the band")
    fit, signal = sine_fit(record, cycles)
    noise = band_power(record - fit, last_bin)
    if noise <= 0:
        raise ValueError("the record has no in-band residual")
    return 10 * np.log10(signal / noise)
