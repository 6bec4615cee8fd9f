# ==============================================================================
# residue.py   distance of each fine code from its residue
# ==============================================================================
"""W_ref[n] = W + 8 V1 - 3.2 Y1[n] - 0.4 (2 C[n] - 3), with W and V1 read at the
P1E fall before the transfer: the residue that the transfer should give. The
figure is the largest distance of the fine code's level from it, in fine LSB."""

import numpy as np

from amants.codes import CodeError, FINE_LSB, coarse_volts, fine_volts

SAMPLE_GAIN = 8.0
Y1_STEP = 3.2
COARSE_GAIN = 2.0


def reference(w_before, v1_before, y1, coarse):
    w_before, v1_before, y1 = (np.asarray(v, float) for v in (w_before, v1_before, y1))
    return w_before + SAMPLE_GAIN * v1_before - Y1_STEP * y1 - COARSE_GAIN * coarse_volts(coarse)


def distances_lsb(w_before, v1_before, y1, coarse, fine):
    records = [np.asarray(v) for v in (w_before, v1_before, y1, coarse, fine)]
    if len({len(v) for v in records}) != 1 or len(records[0]) == 0:
        raise CodeError("residue records are empty or differ in length")
    return np.abs(reference(*records[:4]) - fine_volts(records[4])) / FINE_LSB


def residue_lsb(w_before, v1_before, y1, coarse, fine):
    return float(np.max(distances_lsb(w_before, v1_before, y1, coarse, fine)))
