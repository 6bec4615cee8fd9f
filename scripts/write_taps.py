#!/usr/bin/env python3
# ==============================================================================
# write_taps.py   half-band taps of the decimation filter
# ==============================================================================
"""Designs the two half-band stages of the decimation filter and writes their
integer taps to amants/taps.py and rtl/decimate_taps.sv, each with the
response that the taps give.

A half-band response is H(w) = 1/2 + sum_k a_k cos((2k - 1) w), so its
passband 0..wp mirrors its stopband pi - wp..pi and only the stopband is
fitted. The minimax fit is Lawson's reweighted least squares on a grid. The
taps are then rounded to integers over 2^bits, with the side taps summing to
2^(bits - 2) so that the DC gain is exactly one and the response is zero at
the stage's Nyquist frequency, and the rounding is searched one step either
way for the deepest stopband."""

import argparse
import itertools
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------
# name, side taps, tap bits, input rate in MHz; both pass 0 to 1.25 MHz
PASSBAND_MHZ = 1.25
STAGES = (
    ("HB1", 3, 12, 20.0),
    ("HB2", 5, 16, 10.0),
)
GRID = 3001
LAWSON_STEPS = 3000
SEARCH_STEP = 2


class TapError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
def stopband(rate_mhz):
    edge = np.pi * (1 - 2 * PASSBAND_MHZ / rate_mhz)
    return np.linspace(edge, np.pi, GRID)


def half_band(side, bits, omega):
    """Response of integer side taps over 2^bits at the angles omega."""
    odd = 2 * np.arange(1, len(side) + 1) - 1
    return 0.5 + np.cos(np.outer(omega, odd)) @ (2 * np.asarray(side, float) / 2**bits)


def minimax(count, omega):
    basis = np.cos(np.outer(omega, 2 * np.arange(1, count + 1) - 1))
    target = -0.5 * np.ones_like(omega)
    weight = np.full(len(omega), 1 / len(omega))
    for _ in range(LAWSON_STEPS):
        root = np.sqrt(weight)
        coefficients, *_ = np.linalg.lstsq(basis * root[:, None], target * root, rcond=None)
        weight = weight * np.abs(basis @ coefficients - target)
        weight = weight / weight.sum()
    return coefficients


def integer_taps(count, bits, rate_mhz):
    """Side taps h1, h3, h5 ... as integers over 2^bits. The first absorbs the
    sum, the others are searched around their rounded values."""
    omega = stopband(rate_mhz)
    rounded = np.rint(minimax(count, omega) / 2 * 2**bits).astype(int)
    best = None
    for step in itertools.product(range(-SEARCH_STEP, SEARCH_STEP + 1), repeat=count - 1):
        side = rounded.copy()
        side[1:] += step
        side[0] = 2 ** (bits - 2) - side[1:].sum()
        peak = np.max(np.abs(half_band(side, bits, omega)))
        if best is None or peak < best[0]:
            best = (peak, tuple(int(tap) for tap in side))
    return best[1]


def figures(side, bits, rate_mhz):
    passband = np.linspace(0, 2 * np.pi * PASSBAND_MHZ / rate_mhz, GRID)
    gain_db = 20 * np.log10(np.abs(half_band(side, bits, passband)))
    rejection_db = -20 * np.log10(np.max(np.abs(half_band(side, bits, stopband(rate_mhz)))))
    return float(gain_db.max() - gain_db.min()), float(rejection_db)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def designs():
    table = []
    for name, count, bits, rate_mhz in STAGES:
        side = integer_taps(count, bits, rate_mhz)
        if sum(side) != 2 ** (bits - 2):
            raise TapError(f"{name}: side taps sum to {sum(side)}, not 2^{bits - 2}")
        ripple_db, rejection_db = figures(side, bits, rate_mhz)
        table.append((name, side, bits, rate_mhz, ripple_db, rejection_db))
    return table


def response_lines(table, mark):
    lines = []
    for name, side, bits, rate_mhz, ripple_db, rejection_db in table:
        lines.append(f"{mark} {name}: {4 * len(side) - 1} taps over 2^{bits} at {rate_mhz:g} MS/s, "
                     f"ripple {ripple_db:.5f} dB in 0 to {PASSBAND_MHZ:g} MHz, "
                     f"rejection {rejection_db:.1f} dB from {rate_mhz / 2 - PASSBAND_MHZ:g} MHz")
    return lines


def python_text(table):
    lines = ["# " + "=" * 78,
             "# taps.py   integer half-band taps of the decimation filter",
             "# " + "=" * 78,
             "# Written by scripts/write_taps.py, do not edit.",
             *response_lines(table, "#"),
             ""]
    for name, side, bits, _, _, _ in table:
        lines.append(f"{name}_BITS = {bits}")
        lines.append(f"{name} = {side}")
    return "\n".join(lines) + "\n"


def signed_digits(value):
    """Canonical signed digits of an integer as masks of its +1 and -1
    digits, so that value = plus - minus with no two digits adjacent."""
    plus = minus = 0
    bit = 0
    while value:
        if value % 2:
            digit = 2 - (value % 4)
            value -= digit
            if digit > 0:
                plus |= 1 << bit
            else:
                minus |= 1 << bit
        value //= 2
        bit += 1
    return plus, minus


def verilog_text(table):
    lines = ["// " + "=" * 78,
             "// decimate_taps.sv   integer half-band taps of the decimation filter",
             "// " + "=" * 78,
             "// Written by scripts/write_taps.py, do not edit.",
             *response_lines(table, "//"),
             "",
             "package decimate_taps;",
             ""]
    lines.append("  // each tap as masks of its +1 and -1 signed digits, tap = plus - minus")
    for name, side, bits, _, _, _ in table:
        lines.append(f"  localparam int {name}_BITS = {bits};")
        for index, tap in enumerate(side):
            plus, minus = signed_digits(tap)
            lines.append(f"  localparam int {name}_TAP{2 * index + 1}_PLUS  = 'h{plus:05x};  // {tap}")
            lines.append(f"  localparam int {name}_TAP{2 * index + 1}_MINUS = 'h{minus:05x};")
        lines.append("")
    lines.append("endpackage")
    return "\n".join(lines) + "\n"


def outputs():
    table = designs()
    return {ROOT / "amants" / "taps.py": python_text(table),
            ROOT / "rtl" / "decimate_taps.sv": verilog_text(table)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="compare with the files instead of writing")
    args = parser.parse_args()

    stale = []
    for path, text in outputs().items():
        if args.check:
            if not path.exists() or path.read_text() != text:
                stale.append(path.name)
        else:
            path.write_text(text)
            print(f"wrote {path.relative_to(ROOT)}")
    if stale:
        sys.exit("stale or missing taps: " + ", ".join(stale))


if __name__ == "__main__":
    main()
