# ==============================================================================
# decisions.py   Q1 and coarse decisions against V1
# ==============================================================================
"""Each Q1 and coarse comparator decision is set against V1 read at the P1E
fall before the transfer that its code drives. Q1 compares V1 with -0.2 V and
+0.2 V. The coarse comparators compare u = 4 V1 - 1.6 Y1 with -0.4, 0 and
+0.4 V, which is V1 against 0.4 Y1 - 0.1, 0.4 Y1 and 0.4 Y1 + 0.1 V, with the
Y1 that Q1 decided on the same V1."""

import numpy as np

from amants.codes import CodeError

Q1_THRESHOLDS = (-0.2, 0.2)
COARSE_OFFSETS = (-0.1, 0.0, 0.1)
COARSE_Y1_STEP = 0.4
MARGIN = 0.03


def _bit_columns(columns, count, name):
    columns = np.asarray(columns)
    if columns.ndim != 2 or columns.shape[0] != count or columns.shape[1] == 0:
        raise CodeError(f"{name} must be {count} rows of captured bits")
    if np.any((columns != 0) & (columns != 1)):
        raise CodeError(f"{name} bits must be 0 or 1")
    return columns.astype(int)


def wrong_side(v1, q1_bits, coarse_bits):
    """Distance in volts by which V1 lies on the wrong side of each decision's
    threshold, zero where the decision agrees. Rows are Q1 low and high, then
    coarse 0 to 2; columns are transfers."""
    q1 = _bit_columns(q1_bits, len(Q1_THRESHOLDS), "Q1 codes")
    coarse = _bit_columns(coarse_bits, len(COARSE_OFFSETS), "coarse codes")
    v1 = np.asarray(v1, float)
    if v1.ndim != 1 or not len(v1) == q1.shape[1] == coarse.shape[1]:
        raise CodeError("V1, Q1 and coarse records differ in length")
    if not np.all(np.isfinite(v1)):
        raise CodeError("V1 holds NaN or infinite values")

    y1 = q1.sum(axis=0) - 1
    thresholds = np.vstack([np.full_like(v1, t) for t in Q1_THRESHOLDS]
                           + [COARSE_Y1_STEP * y1 + t for t in COARSE_OFFSETS])
    decided = np.vstack([q1, coarse])

    # a high bit says V1 is above its threshold
    above = v1[None, :] - thresholds
    return np.where(decided == 1, np.maximum(-above, 0.0), np.maximum(above, 0.0))


def decisions_off(v1, q1_bits, coarse_bits, margin=MARGIN):
    """Number of decisions with V1 more than margin on the wrong side."""
    return int(np.sum(wrong_side(v1, q1_bits, coarse_bits) > margin))


def worst_mv(v1, q1_bits, coarse_bits):
    """Largest wrong-side distance of any decision, in mV."""
    return 1e3 * float(np.max(wrong_side(v1, q1_bits, coarse_bits)))
