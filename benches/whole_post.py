# ==============================================================================
# whole_post.py   codes, residue, SNDR and power of the whole run
# ==============================================================================
"""Reads whole.raw from the run folder and prints residue_lsb, sndr_db,
power_mw, the number of codes that are not clean thermometers and the number of
Q1 and coarse decisions on the wrong side of V1. Any missing vector, short
record or unsettled code bit is an error. Returns the input, V1 and Y1 of each
transfer for the model's replay, the input taken a given delay before each
P1E fall."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from amants import rawfile                                         # noqa: E402
from amants.codes import (bits, bubbles, crossings, recombine,      # noqa: E402
                          sample, thermometer, y1_value)
from amants.decisions import decisions_off, worst_mv                # noqa: E402
from amants.residue import residue_lsb                              # noqa: E402
from amants.spectrum import sndr_db                                 # noqa: E402

RECORD = 128
CYCLES = 5
SUPPLIES = ("vdd", "vrefp", "vrefn", "vcm", "vcmi")


def vector(data, name):
    try:
        return data[name]
    except KeyError:
        raise SystemExit(f"whole_post: {name} is not in the rawfile") from None


def main(run_folder, delay=0.0):
    data = rawfile.read(Path(run_folder) / "whole.raw")
    time = vector(data, "time")
    vdd = float(np.median(vector(data, "v(vdd_source)")))
    level = vdd / 2

    # a failed operating point starts the transient from a collapsed supply
    start = vector(data, "v(vdd)")[0]
    if start < vdd - 0.05:
        raise SystemExit(f"whole_post: VDD starts at {start:.3f} V, not at its source's {vdd:.3f} V")

    captures = crossings(time, vector(data, "v(p1d)"), level, +1)
    transfers = crossings(time, vector(data, "v(xdut.p1e)"), level, -1)
    if len(captures) < RECORD + 1:
        raise SystemExit(f"whole_post: {len(captures)} captures, {RECORD + 1} needed")
    captures = captures[-(RECORD + 1):]

    def code_bits(name, at):
        return bits(sample(time, vector(data, f"v({name})"), at), vdd)

    def codes(at):
        y1 = y1_value(high=code_bits("y1d1", at), low=code_bits("y1d0", at))
        coarse = thermometer([code_bits(f"c{k}", at) for k in range(3)])
        fine = thermometer([code_bits(f"f{j}", at) for j in range(15)])
        return y1, coarse, fine

    y1, coarse, fine = codes(captures)
    found = (bubbles([code_bits("y1d0", captures), code_bits("y1d1", captures)])
             + bubbles([code_bits(f"c{k}", captures) for k in range(3)])
             + bubbles([code_bits(f"f{j}", captures) for j in range(15)]))
    print(f"bubbles = {found}")
    output = recombine(y1, coarse, fine)
    print(f"sndr_db = {sndr_db(output, CYCLES):.3f}")

    # each transfer pairs with the first capture after it
    transfers = transfers[(transfers > captures[0]) & (transfers < captures[-1])]
    if len(transfers) < RECORD:
        raise SystemExit(f"whole_post: {len(transfers)} transfers in the record, {RECORD} needed")
    after = captures[np.searchsorted(captures, transfers)]
    differential = {}
    for name in ("v1", "w"):
        plus = sample(time, vector(data, f"v(xdut.{name}p)"), transfers)
        minus = sample(time, vector(data, f"v(xdut.{name}n)"), transfers)
        differential[name] = plus - minus
    y1_t, coarse_t, fine_t = codes(after)
    print(f"residue_lsb = {residue_lsb(differential['w'], differential['v1'], y1_t, coarse_t, fine_t):.4f}")

    q1_bits = [code_bits("y1d0", after), code_bits("y1d1", after)]
    coarse_bits = [code_bits(f"c{k}", after) for k in range(3)]
    print(f"decisions_off = {decisions_off(differential['v1'], q1_bits, coarse_bits)}")
    print(f"decisions_worst_mv = {worst_mv(differential['v1'], q1_bits, coarse_bits):.2f}")

    # the input as Cs holds it, delay before the P1E fall as the stage-1
    # block run finds it
    held = (sample(time, vector(data, "v(inp)"), transfers - delay)
            - sample(time, vector(data, "v(inn)"), transfers - delay))

    window = (time >= captures[0]) & (time <= captures[-1])
    power = np.zeros_like(time)
    for name in SUPPLIES:
        power -= vector(data, f"v({name}_source)") * vector(data, f"i(v{name})")
    average = np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0])
    print(f"power_mw = {1e3 * average:.4f}")
    return {"x": held, "v1": differential["v1"], "y1": y1_t}


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
