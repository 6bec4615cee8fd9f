# ==============================================================================
# ideal_mash.py   ideal difference equations for the measurement tests
# ==============================================================================
import numpy as np

Q1_THRESHOLD = 0.2
COARSE_THRESHOLDS = (-0.4, 0.0, 0.4)
FINE_THRESHOLDS = tuple(0.1 * j for j in range(-7, 8))


def sine(amplitude, cycles, length, warmup, phase=0.0):
    n = np.arange(-warmup, length)
    return amplitude * np.sin(2 * np.pi * cycles * n / length + phase)


def run(x, transfer_gain=1.0):
    """Step the modulator; transfer_gain < 1 stands for an OTA2 settling error."""
    state, w, f_prev = 0.0, 0.0, 0.0
    out = {key: [] for key in ("y1", "coarse", "fine", "v1", "w_before", "w")}
    for value in x:
        v1 = state / 2
        y1 = 1 if v1 > Q1_THRESHOLD else (-1 if v1 < -Q1_THRESHOLD else 0)
        u = 4 * v1 - 1.6 * y1
        coarse = sum(u > t for t in COARSE_THRESHOLDS)
        w_before = w - f_prev
        w = w_before + transfer_gain * 2 * (u - 0.2 * (2 * coarse - 3))
        fine = sum(w > t for t in FINE_THRESHOLDS)
        f_prev = 0.05 * (2 * fine - 15)
        for key, item in zip(out, (y1, coarse, fine, v1, w_before, w)):
            out[key].append(item)
        state += value - 0.8 * y1
    return {key: np.array(item) for key, item in out.items()}
