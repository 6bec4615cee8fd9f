# ==============================================================================
# decimator.py   bit-true model of the decimation filter
# ==============================================================================
"""Two half-band stages take the recombined word from 20 to 10 and from 10 to
5 MS/s. With x the recombined word, v the first stage's output and y the
decimated word, both counted from the last reset,

    v[j] = round( sum_a h1[a] x[2j + 1 - a] / 2^B1 )
    y[m] = round( sum_b h2[b] v[2m + 1 - b] / 2^B2 )

where h1 and h2 are the integer taps over 2^B1 and 2^B2, x and v are zero
before the first word, and round adds one half and takes the floor. v keeps
no guard bits, because its rounding costs under 0.03 dB of SNDR. y[m] is complete when its span of 47
words lies after the reset and holds no word that a pin change disturbed."""

from dataclasses import dataclass

import numpy as np

from amants import taps

# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------
WORD_BITS = 18          # recombined word in, decimated word out
MIDDLE_BITS = 18
FIRST_SUM_BITS = 30
SECOND_SUM_BITS = 34
FACTOR = 4
INPUT_RATE = 20e6
OUTPUT_RATE = INPUT_RATE / FACTOR


class DecimatorError(ValueError):
    pass


def full_taps(side, bits):
    """Every tap of a half band from its side taps h1, h3, h5 ..."""
    centre = 2 * len(side) - 1
    line = np.zeros(2 * centre + 1, dtype=np.int64)
    line[centre] = 2 ** (bits - 1)
    for index, tap in enumerate(side):
        line[centre - 2 * index - 1] = line[centre + 2 * index + 1] = tap
    return line


FIRST = full_taps(taps.HB1, taps.HB1_BITS)
SECOND = full_taps(taps.HB2, taps.HB2_BITS)
SPAN = len(FIRST) + 2 * (len(SECOND) - 1)


def fits(value, bits):
    return -(2 ** (bits - 1)) <= value < 2 ** (bits - 1)


def rounded(value, shift):
    return (value + (1 << (shift - 1))) >> shift


def checked_words(words):
    words = np.asarray(words)
    if words.ndim != 1 or len(words) == 0:
        raise DecimatorError("the words must be a non-empty one-dimensional record")
    if not np.issubdtype(words.dtype, np.integer):
        raise DecimatorError("the words must be integers")
    values = [int(word) for word in words]
    if not all(fits(word, WORD_BITS) for word in values):
        raise DecimatorError(f"a word does not fit {WORD_BITS} bits")
    return values


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------
@dataclass
class Decimated:
    words: np.ndarray       # one for every fourth word, from the fourth on
    overflows: int          # sums and words outside their widths
    middle_peak: int        # largest |v|


def decimate(words):
    line1 = [0] * len(FIRST)
    line2 = [0] * len(SECOND)
    first = [int(tap) for tap in FIRST]
    second = [int(tap) for tap in SECOND]
    out, overflows, middle, middle_peak = [], 0, 0, 0

    for index, word in enumerate(checked_words(words)):
        line1 = [word] + line1[:-1]
        if index % 2 == 0:
            continue
        sum1 = sum(tap * value for tap, value in zip(first, line1))
        v = rounded(sum1, taps.HB1_BITS)
        overflows += (not fits(sum1, FIRST_SUM_BITS)) + (not fits(v, MIDDLE_BITS))
        middle_peak = max(middle_peak, abs(v))
        line2 = [v] + line2[:-1]
        middle += 1
        if middle % 2 == 1:
            continue
        sum2 = sum(tap * value for tap, value in zip(second, line2))
        y = rounded(sum2, taps.HB2_BITS)
        overflows += (not fits(sum2, SECOND_SUM_BITS)) + (not fits(y, WORD_BITS))
        out.append(y)
    return Decimated(np.array(out, dtype=np.int64), overflows, middle_peak)


def last_words(outputs):
    """The word that completes each of the first outputs decimated words."""
    return FACTOR * np.arange(outputs) + FACTOR - 1


def complete(outputs, disturbed=()):
    """Which outputs have a whole span of words after the reset with no word
    that a pin change disturbed."""
    last_word = last_words(outputs)
    first_word = last_word - (SPAN - 1)
    flags = first_word >= 0
    for word in disturbed:
        flags &= (word < first_word) | (word > last_word)
    return flags


# ------------------------------------------------------------------------------
# Response
# ------------------------------------------------------------------------------
def impulse_response():
    """Taps of the whole filter at the input rate, newest word first."""
    upsampled = np.zeros(2 * len(SECOND) - 1)
    upsampled[::2] = SECOND
    return np.convolve(FIRST, upsampled) / 2 ** (taps.HB1_BITS + taps.HB2_BITS)


def response(frequency):
    """Complex gain at frequency in Hz, with the delay of the taps' centre
    taken out, so that a symmetric filter gives a real gain."""
    taps_ = impulse_response()
    lag = np.arange(len(taps_)) - (len(taps_) - 1) / 2
    angle = 2 * np.pi * np.outer(np.atleast_1d(frequency) / INPUT_RATE, lag)
    return np.exp(-1j * angle) @ taps_


def folded_bands(passband=1.25e6):
    """Input bands that fall onto 0..passband at the output rate."""
    bands = []
    centre = OUTPUT_RATE
    while centre - passband < INPUT_RATE / 2:
        bands.append((centre - passband, min(centre + passband, INPUT_RATE / 2)))
        centre += OUTPUT_RATE
    return bands


def rejection_db(passband=1.25e6, points=2001):
    """Smallest attenuation over the folded bands, against the DC gain."""
    worst = max(np.max(np.abs(response(np.linspace(low, high, points))))
                for low, high in folded_bands(passband))
    return float(-20 * np.log10(worst / abs(response(0.0)[0])))


def ripple_db(passband=1.25e6, points=2001):
    """Peak-to-peak gain in 0..passband."""
    gain = 20 * np.log10(np.abs(response(np.linspace(0, passband, points))))
    return float(gain.max() - gain.min())


# ------------------------------------------------------------------------------
# Largest sums
# ------------------------------------------------------------------------------
# A recombined word is x[n] = g Y1[n] + s[n] - s[n - 1], with |Y1| <= 1 and
# |s| <= s_max chosen freely at each sample, so a node with taps h over the
# words reaches at most g sum|h| + s_max sum|h[l] - h[l - 1]|, and the codes
# below reach it.
def largest(node_taps, gain, second_max):
    node_taps = np.asarray(node_taps, float)
    step = np.diff(np.concatenate(([0.0], node_taps, [0.0])))
    return gain * np.sum(np.abs(node_taps)) + second_max * np.sum(np.abs(step))


def node_taps(node):
    """Taps over the words, newest first, of HB1's output ("middle") or of the
    decimated word ("output")."""
    if node == "middle":
        return FIRST / 2 ** taps.HB1_BITS
    if node == "output":
        return impulse_response()
    raise DecimatorError(f"no node {node!r}")


def extreme_codes(node, sign=1, idle=FACTOR):
    """Codes Y1, C and F whose words drive a node to its largest value of the
    given sign at a decimated word. At least idle zero codes lead them, so
    that the node's last word is the fourth of a group; the codes are one
    longer than the words, since each word takes two codes."""
    weights = sign * node_taps(node)
    step = np.diff(np.concatenate(([0.0], weights, [0.0])))
    rising = step[::-1] > 0
    lead = idle + (-(idle + len(weights)) % FACTOR)
    return {"y1": np.concatenate((np.zeros(lead + 1, int), np.sign(weights)[::-1].astype(int))),
            "coarse": np.concatenate((np.zeros(lead, int), np.where(rising, 3, 0))),
            "fine": np.concatenate((np.zeros(lead, int), np.where(rising, 15, 0)))}
