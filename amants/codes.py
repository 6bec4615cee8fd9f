# ==============================================================================
# codes.py   capture, decoding and recombination of the modulator codes
# ==============================================================================
"""The capture map: Y1D, C and F are read together at each P1D rise, and hold
Y1[n], C[n] and F[n]. V1 and W for the residue figure are read at the P1E fall
before the transfer that those codes drive."""

import numpy as np

VREF = 0.8
COARSE_STEP = 0.2
FINE_STEP = 0.05
FINE_LSB = 2 * FINE_STEP
FINE_BITS = 15
COARSE_BITS = 3


class CodeError(ValueError):
    pass


def crossings(time, wave, level, edge):
    """Times at which wave crosses level, rising (edge = +1) or falling (-1)."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if edge not in (1, -1):
        raise ValueError("edge is +1 or -1")
    above = wave > level
    if edge == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, wave, at):
    at = np.asarray(at, float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise CodeError("a capture instant lies outside the simulated time")
    return np.interp(at, time, wave)


def bits(values, vdd):
    """Logic levels as 0 or 1; a level between 20 % and 80 % of VDD is an error."""
    values = np.asarray(values, float)
    unsettled = (values > 0.2 * vdd) & (values < 0.8 * vdd)
    if np.any(unsettled):
        raise CodeError(f"{int(unsettled.sum())} code bits are neither low nor high at capture")
    return (values >= 0.5 * vdd).astype(int)


def thermometer(columns):
    """Number of ones in each code, as the recombination counts them, so a
    bubble from a wrong comparator decision lands in the figures."""
    columns = np.asarray(columns, int)
    if columns.ndim != 2 or columns.shape[0] == 0 or np.any((columns != 0) & (columns != 1)):
        raise CodeError("thermometer codes must be rows of 0 and 1 bits")
    return columns.sum(axis=0)


def bubbles(columns):
    """How many codes are not a clean thermometer."""
    columns = np.asarray(columns, int)
    ideal = np.arange(columns.shape[0])[:, None] < columns.sum(axis=0)[None, :]
    return int(np.sum(np.any(columns != ideal, axis=0)))


def y1_value(high, low):
    """Y1 from the two Q1 bits: high is V1 > +0.2 V, low is V1 > -0.2 V."""
    return thermometer([low, high]) - 1


def coarse_volts(code):
    return COARSE_STEP * (2 * np.asarray(code) - COARSE_BITS)


def fine_volts(code):
    return FINE_STEP * (2 * np.asarray(code) - FINE_BITS)


def recombine(y1, coarse, fine, alpha_hat=2.0, beta_hat=2.0):
    """Y = Y1*VREF + (1 - 1/z)(c + f/beta)/alpha, in differential volts.

    The first output has no previous stage-2 value and is dropped, so the
    result is one shorter than the codes."""
    y1, coarse, fine = (np.asarray(v) for v in (y1, coarse, fine))
    if not len(y1) == len(coarse) == len(fine):
        raise CodeError("Y1, C and F records differ in length")
    second = (coarse_volts(coarse) + fine_volts(fine) / beta_hat) / alpha_hat
    return VREF * y1[1:] + np.diff(second)


def words(y1, coarse, fine, alpha_pin, beta_pin):
    """The recombination's integer word alpha_hat * beta_hat * Y / VREF with
    the pins as integers (0x80 for 2.0), each pin a value or one per code.
    Each word weighs its stage-2 step with the pins of its own two codes, as
    the logic does, and is one shorter than the codes."""
    y1, coarse, fine = (np.asarray(v, np.int64) for v in (y1, coarse, fine))
    if not len(y1) == len(coarse) == len(fine):
        raise CodeError("Y1, C and F records differ in length")
    alpha = np.broadcast_to(np.asarray(alpha_pin, np.int64), y1.shape)
    beta = np.broadcast_to(np.asarray(beta_pin, np.int64), y1.shape)
    second = 16 * beta * (2 * coarse - 3) + 256 * (2 * fine - 15)
    return alpha[1:] * beta[1:] * y1[1:] + second[1:] - second[:-1]
