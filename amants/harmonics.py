# ==============================================================================
# harmonics.py   harmonic distortion of a coherently sampled sine
# ==============================================================================
"""Level of one harmonic against the fundamental, in dBc, from a record that
holds a whole number of cycles. The fundamental and the harmonic are fitted by
least squares at their known frequencies, with an offset, so no window is
needed. Records whose harmonic would alias onto the fundamental, onto DC or
onto itself are refused."""

import numpy as np


def harmonic_dbc(record, cycles, order=3):
    record = np.asarray(record, float)
    if record.ndim != 1 or len(record) < 16:
        raise ValueError("the record must be one-dimensional and at least 16 samples long")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds NaN or infinite values")
    length = len(record)
    if order < 2 or not 0 < cycles < length / 2:
        raise ValueError("the harmonic order must be 2 or more and the sine below Nyquist")

    # folded bin of the harmonic
    folded = (order * cycles) % length
    folded = min(folded, length - folded)
    if folded in (0, cycles) or 2 * folded == length:
        raise ValueError(f"harmonic {order} of {cycles} cycles folds onto DC, Nyquist or the fundamental")

    n = np.arange(length)
    columns = [np.ones(length)]
    for bin_ in (cycles, folded):
        phase = 2 * np.pi * bin_ * n / length
        columns += [np.cos(phase), np.sin(phase)]
    weights, *_ = np.linalg.lstsq(np.column_stack(columns), record, rcond=None)
    fundamental = np.hypot(weights[1], weights[2])
    harmonic = np.hypot(weights[3], weights[4])
    if fundamental <= 0:
        raise ValueError("the record holds no fundamental")
    if harmonic == 0:
        return -np.inf
    return 20 * np.log10(harmonic / fundamental)
