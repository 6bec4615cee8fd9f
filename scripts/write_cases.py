#!/usr/bin/env python3
# ==============================================================================
# write_cases.py   back-end test cases from the modulator model
# ==============================================================================
"""Writes tests/cases/*.txt, one clock a line, for the testbench of the
recombination and the decimation filter. The expected 20 MS/s words come from
amants.codes.recombine, and the decimated words from amants.decimator."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from amants import decimator  # noqa: E402
from amants.codes import VREF, recombine, words  # noqa: E402

# ------------------------------------------------------------------------------
# Modulator
# ------------------------------------------------------------------------------
from amants import model  # noqa: E402


def modulate(x):
    return model.simulate(x, model.IDEAL, warmup=0)


# ------------------------------------------------------------------------------
# Word and pins
# ------------------------------------------------------------------------------
PIN_FRACTION_BITS = 6
DESIGN_PIN        = 0x80
WORD_BITS         = 18
OUTPUT_DELAY      = 1
DECIMATED_DELAY   = 5
RESET_CYCLES      = 2
HEADER            = "# rst y1d c f alpha_hat beta_hat valid y dec_valid dec"


class CaseError(ValueError):
    pass


def pin_value(code):
    return code / 2**PIN_FRACTION_BITS


def to_word(volts, alpha_pin, beta_pin):
    """Output word alpha_hat * beta_hat * Y / VREF, pins as integers; it is
    exact, so anything but an integer is an error."""
    scaled = np.asarray(volts, float) * alpha_pin * beta_pin / VREF
    word = np.rint(scaled)
    if np.any(np.abs(scaled - word) > 1e-6):
        raise CaseError("an output is not a whole number of word LSBs")
    if np.any(np.abs(word) >= 2 ** (WORD_BITS - 1)):
        raise CaseError(f"an output does not fit {WORD_BITS} bits")
    return word.astype(int)


def thermometer_bits(counts, width, rng=None):
    """Rows of pin bits, bit i set for count > i. With rng, each row's ones
    are scattered over the pins, a bubble that keeps the count."""
    counts = np.asarray(counts, int)
    if np.any((counts < 0) | (counts > width)):
        raise CaseError(f"a code count lies outside 0..{width}")
    rows = (np.arange(width)[None, :] < counts[:, None]).astype(int)
    if rng is not None:
        rows = np.array([rng.permutation(row) for row in rows])
    return rows


def pin_text(row):
    return "".join(str(bit) for bit in row[::-1])


# ------------------------------------------------------------------------------
# Clock lines
# ------------------------------------------------------------------------------
def reset_lines(cycles):
    """Reset with every other input unknown, which the reset must override."""
    return ["1 xx xxx " + "x" * 15 + " xx xx 0 0 0 0"] * cycles


def decimated_lines(recombined, length, disturbed=()):
    """dec_valid and dec of each line: decimated word m is registered at line
    4m + 3 + DECIMATED_DELAY and held, and flagged when its span is complete."""
    result = decimator.decimate(recombined)
    complete = decimator.complete(len(result.words), disturbed)
    fields, held = [], 0
    last_words = decimator.last_words(len(result.words))
    strobes = {int(word) + DECIMATED_DELAY: m for m, word in enumerate(last_words)}
    for line in range(length):
        m = strobes.get(line)
        flagged = m is not None and complete[m]
        if flagged:
            held = int(result.words[m])
        fields.append(f"{int(flagged)} {held}")
    return fields


def stream_lines(codes, alpha_pin=DESIGN_PIN, beta_pin=DESIGN_PIN, rng=None, y1_slip=False, changes=()):
    """Lines of one stream after a reset. Codes n are captured at line n, and
    the word of codes n - 1 and n is expected OUTPUT_DELAY clocks later. Each
    of changes, (line, alpha_pin, beta_pin), moves the pins at its line."""
    y1, coarse, fine = (np.asarray(codes[key], int) for key in ("y1", "coarse", "fine"))
    alpha_lines = np.full(len(y1), alpha_pin)
    beta_lines = np.full(len(y1), beta_pin)
    disturbed = []
    if not changes:
        volts = recombine(y1, coarse, fine, pin_value(alpha_pin), pin_value(beta_pin))
        recombined = to_word(volts, alpha_pin, beta_pin)
        if not np.array_equal(recombined, words(y1, coarse, fine, alpha_pin, beta_pin)):
            raise CaseError("the integer recombination differs from the recombined volts")
    else:
        # code n is weighed with the pins of line n + 1, so the word of line
        # n + 2 spans a change at line n + 1
        for line, alpha_new, beta_new in changes:
            alpha_lines[line:] = alpha_new
            beta_lines[line:] = beta_new
            disturbed.append(line - 2)
        alpha_codes = np.append(alpha_lines[1:], alpha_lines[-1])
        beta_codes = np.append(beta_lines[1:], beta_lines[-1])
        recombined = words(y1, coarse, fine, alpha_codes, beta_codes)
    decimated = decimated_lines(recombined, len(y1), disturbed)

    # a one-sample slip of Y1 at the pins, checked against the aligned words
    if y1_slip:
        y1 = np.concatenate((y1[:1], y1[:-1]))

    y1_pins = thermometer_bits(y1 + 1, 2, rng)
    coarse_pins = thermometer_bits(coarse, 3, rng)
    fine_pins = thermometer_bits(fine, 15, rng)

    lines = []
    for n in range(len(y1)):
        index = n - 1 - OUTPUT_DELAY
        valid = index >= 0
        word = recombined[index] if valid else 0
        lines.append(f"0 {pin_text(y1_pins[n])} {pin_text(coarse_pins[n])} {pin_text(fine_pins[n])} "
                     f"{alpha_lines[n]:02x} {beta_lines[n]:02x} {int(valid)} {word} {decimated[n]}")
    return lines


# ------------------------------------------------------------------------------
# Stimuli
# ------------------------------------------------------------------------------
def sine(level_dbfs, cycles, length):
    amplitude = VREF * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length)


def sine_codes(level_dbfs, cycles, length):
    return modulate(sine(level_dbfs, cycles, length))


def random_codes(length, rng):
    """Codes of any combination, led by the two steps that reach the word's
    ends: the largest rise of stage 2 with Y1 = +1, then the largest fall
    with Y1 = -1."""
    return {
        "y1": np.concatenate(([0, 1, -1], rng.integers(-1, 2, length))),
        "coarse": np.concatenate(([0, 3, 0], rng.integers(0, 4, length))),
        "fine": np.concatenate(([0, 15, 0], rng.integers(0, 16, length))),
    }


PIN_CHANGES = ((300, 0x7E, 0x83), (401, 0xC0, 0x40), (502, 0x80, 0x80), (603, 0x40, 0xFF),
               (704, 0xFF, 0xFF), (705, 0x80, 0x80))


def largest_value_codes(node, sign):
    """Codes that drive the first stage's output or the decimated word to its
    largest value of one sign, led and followed by idle codes so that every
    word that the value reaches is flagged."""
    codes = decimator.extreme_codes(node, sign, idle=decimator.SPAN + 1)
    return {key: np.concatenate((value, np.zeros(decimator.SPAN + 8, int))) for key, value in codes.items()}


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def cases():
    rng = np.random.default_rng(20)
    main = sine_codes(-3, 13, 512)
    short = sine_codes(-3, 7, 256)

    interrupted = []
    for start, stop in ((0, 100), (100, 256)):
        part = {key: short[key][start:stop] for key in ("y1", "coarse", "fine")}
        interrupted += reset_lines(RESET_CYCLES) + stream_lines(part)

    extreme = []
    for alpha_pin, beta_pin in ((0xFF, 0xFF), (0x01, 0xFF), (0xFF, 0x01)):
        extreme += reset_lines(RESET_CYCLES) + stream_lines(random_codes(200, rng), alpha_pin, beta_pin)

    largest = []
    for alpha_pin, beta_pin in ((DESIGN_PIN, DESIGN_PIN), (0xFF, 0xFF)):
        for node in ("middle", "output"):
            for sign in (1, -1):
                codes = largest_value_codes(node, sign)
                largest += reset_lines(RESET_CYCLES) + stream_lines(codes, alpha_pin, beta_pin)

    long_sine = sine_codes(-3, 37, 2048)

    return {
        "sine": ("-3 dBFS sine, 13 cycles in 512 samples, design pins",
                 reset_lines(RESET_CYCLES) + stream_lines(main)),
        "full_scale": ("0 dBFS sine, 7 cycles in 256 samples, design pins",
                       reset_lines(RESET_CYCLES) + stream_lines(sine_codes(0, 7, 256))),
        "small": ("-60 dBFS sine, 7 cycles in 256 samples, design pins",
                  reset_lines(RESET_CYCLES) + stream_lines(sine_codes(-60, 7, 256))),
        "trimmed_pins": ("-3 dBFS sine, alpha_hat 1.96875 (7e), beta_hat 2.046875 (83)",
                         reset_lines(RESET_CYCLES) + stream_lines(short, 0x7E, 0x83)),
        "extreme_pins": ("random codes at pins ff/ff, 01/ff and ff/01, each after a reset",
                         extreme),
        "bubbles": ("-3 dBFS sine with the ones of every code scattered over its pins",
                    reset_lines(RESET_CYCLES) + stream_lines(short, rng=rng)),
        "reset": ("-3 dBFS sine with a reset after 100 samples, unknown inputs under reset",
                  interrupted),
        "slip_y1": ("-3 dBFS sine with Y1 one sample late at the pins, aligned words expected",
                    reset_lines(RESET_CYCLES) + stream_lines(main, y1_slip=True)),
        "decimated_sine": ("-3 dBFS sine, 37 cycles in 2048 samples, design pins",
                           reset_lines(RESET_CYCLES) + stream_lines(long_sine)),
        "largest_values": ("codes that drive the first stage and the decimated word to their largest "
                           "values of each sign, design pins and ff/ff",
                           largest),
        "pin_changes": ("-3 dBFS sine with the pins moved at lines 300, 401, 502 and 603, one line in each "
                        "decimation phase, then at 704 and again at 705",
                        reset_lines(RESET_CYCLES) + stream_lines(long_sine, changes=PIN_CHANGES)),
    }


def case_text(description, lines):
    head = ["# Written by scripts/write_cases.py, do not edit", f"# {description}", HEADER]
    return "\n".join(head + lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "tests" / "cases")
    parser.add_argument("--check", action="store_true", help="compare with the files instead of writing")
    args = parser.parse_args()

    stale = []
    for name, (description, lines) in cases().items():
        path = args.out / f"logic_{name}.txt"
        text = case_text(description, lines)
        if args.check:
            if not path.exists() or path.read_text() != text:
                stale.append(path.name)
        else:
            args.out.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    if stale:
        sys.exit("stale or missing cases: " + ", ".join(stale))


if __name__ == "__main__":
    main()
