# ==============================================================================
# synthetic.py   rawfiles with known contents for the tests
# ==============================================================================
import numpy as np

import ideal_mash

PERIOD = 50e-9
STEP = 0.25e-9


def write_raw(path, values, names, points=None, flags="real"):
    points = len(values) if points is None else points
    header = [
        "Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
        f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.asarray(values, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def held(time, values, change_ns):
    """values[n] from n periods + change_ns on, until the next change."""
    index = np.floor((time - change_ns * 1e-9) / PERIOD).astype(int)
    return np.asarray(values, float)[np.clip(index, 0, len(values) - 1)]


def window(time, start_ns, stop_ns):
    phase = (time % PERIOD) * 1e9
    return ((phase >= start_ns) & (phase < stop_ns)).astype(float)


def whole_run(path, periods=146, vdd=1.8, supply_ma=2.0, phase=0.5):
    """The ideal modulator as the whole bench would save it, with the capture map
    of the clock table: C changes at SB, Y1D at the P2 rise, F at SA, V1 and W
    in P2, the fine DAC at P1D."""
    x = ideal_mash.sine(0.4, 5, 128, periods - 128, phase)
    record = ideal_mash.run(x)
    record["x"] = x
    time = np.arange(0, periods * PERIOD, STEP)
    w_after_dac = held(time, record["w_before"], 2)
    w_after_transfer = held(time, record["w"], 30)
    in_transfer = (time % PERIOD) * 1e9 >= 30
    in_first = (time % PERIOD) * 1e9 < 2
    w = np.where(in_transfer, w_after_transfer, np.where(in_first, held(time, record["w"], 30), w_after_dac))
    v1 = held(time, np.append(record["v1"][1:], record["v1"][-1]), 30)
    v1 = np.where(time < 30e-9, record["v1"][0], v1)

    vectors = {
        "time": time,
        "v(vdd_source)": np.full_like(time, vdd),
        "v(vdd)": np.full_like(time, vdd - 0.004),
        "i(vvdd)": np.full_like(time, -supply_ma * 1e-3),
        "v(p1d)": vdd * window(time, 2, 23.5),
        "v(xdut.p1e)": vdd * window(time, 0, 23),
        "v(y1d1)": vdd * (held(time, record["y1"], 25) > 0),
        "v(y1d0)": vdd * (held(time, record["y1"], 25) >= 0),
        "v(xdut.v1p)": 0.9 + v1 / 2, "v(xdut.v1n)": 0.9 - v1 / 2,
        "v(xdut.wp)": 0.9 + w / 2, "v(xdut.wn)": 0.9 - w / 2,
        "v(inp)": 0.9 + held(time, x, 0) / 2, "v(inn)": 0.9 - held(time, x, 0) / 2,
    }
    for name, source in (("vrefp", 1.3), ("vrefn", 0.5), ("vcm", 0.9), ("vcmi", 0.6)):
        vectors[f"v({name}_source)"] = np.full_like(time, source)
        vectors[f"i(v{name})"] = np.zeros_like(time)
    coarse = held(time, record["coarse"], 10)
    fine = held(time, record["fine"], 48.5)
    for k in range(3):
        vectors[f"v(c{k})"] = vdd * (coarse > k)
    for j in range(15):
        vectors[f"v(f{j})"] = vdd * (fine > j)

    names = list(vectors)
    write_raw(path, np.column_stack([vectors[name] for name in names]), names)
    return record
