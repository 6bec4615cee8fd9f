# ==============================================================================
# bootlin_post.py   third harmonic of the sampled input charge
# ==============================================================================
"""Reads bootlin.raw from the run folder and prints hd3_dbc of the last 64
charge samples. The known source must read -60 dBc within 0.2 dB, or the run
fails."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from amants import rawfile                                         # noqa: E402
from amants.codes import crossings, sample                          # noqa: E402
from amants.harmonics import harmonic_dbc                           # noqa: E402

RECORD = 64
CYCLES = 3
KNOWN_DBC = -60.0
MID_P2 = 12e-9


def main(run_folder):
    data = rawfile.read(Path(run_folder) / "bootlin.raw")
    try:
        time = data["time"]
        level = 0.5 * float(np.median(data["v(vdd_source)"]))
        p2_rises = crossings(time, data["v(p2)"], level, +1)
        p1e_falls = crossings(time, data["v(p1e)"], level, -1)
        waves = {name: data[f"v({name})"] for name in ("known", "bsp", "bsn", "tsp", "tsn")}
    except KeyError as missing:
        raise SystemExit(f"bootlin_post: {missing} is not in the rawfile") from None
    if len(p2_rises) < RECORD + 1 or len(p1e_falls) < RECORD + 1:
        raise SystemExit(f"bootlin_post: {len(p2_rises)} P2 rises, {RECORD + 1} needed")

    # each sample is taken at a P1E fall and read in the P2 after it
    reads = p2_rises[-RECORD:] + MID_P2
    instants = p1e_falls[np.searchsorted(p1e_falls, reads) - 1]
    charge = (sample(time, waves["bsp"] - waves["tsp"], reads)
              - sample(time, waves["bsn"] - waves["tsn"], reads))
    known = sample(time, waves["known"], instants)

    check = harmonic_dbc(known, CYCLES)
    print(f"known_hd3_dbc = {check:.3f}")
    if abs(check - KNOWN_DBC) > 0.2:
        raise SystemExit(f"bootlin_post: the known source reads {check:.2f} dBc, not {KNOWN_DBC}")
    print(f"sampled_amplitude_v = {0.5 * (charge.max() - charge.min()):.4f}")
    print(f"hd3_dbc = {harmonic_dbc(charge, CYCLES):.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
