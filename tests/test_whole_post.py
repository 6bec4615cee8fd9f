# ==============================================================================
# test_whole_post.py   whole-run post-processing on a synthetic run
# ==============================================================================
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from amants.codes import recombine
from amants.residue import residue_lsb
from amants.spectrum import sndr_db

SCRIPT = Path(__file__).parent.parent / "benches" / "whole_post.py"


def figures(folder):
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, {key: float(value) for key, value in values.items()}, result.stderr


def test_figures_of_the_ideal_run(tmp_path):
    record = synthetic.whole_run(tmp_path / "whole.raw", supply_ma=2.5)
    code, values, _ = figures(tmp_path)
    assert code == 0
    expected = recombine(record["y1"][16:145], record["coarse"][16:145], record["fine"][16:145])
    assert values["sndr_db"] == pytest.approx(sndr_db(expected, 5), abs=0.01)
    assert values["sndr_db"] > 56
    keys = ("w_before", "v1", "y1", "coarse", "fine")
    assert values["residue_lsb"] == pytest.approx(residue_lsb(*(record[k][17:145] for k in keys)), abs=1e-3)
    assert values["residue_lsb"] <= 0.5 + 1e-3
    assert values["power_mw"] == pytest.approx(1.8 * 2.5, rel=1e-6)
    assert values["decisions_off"] == 0
    assert values["decisions_worst_mv"] == 0


def rewrite(raw, change):
    from amants.rawfile import read
    data = read(raw)
    change(data)
    names = list(data)
    synthetic.write_raw(raw, np.column_stack([data[n] for n in names]), names)


def test_swapped_v1_shows_in_the_decisions(tmp_path):
    synthetic.whole_run(tmp_path / "whole.raw")

    def swap(data):
        data["v(xdut.v1p)"], data["v(xdut.v1n)"] = data["v(xdut.v1n)"], data["v(xdut.v1p)"]
    rewrite(tmp_path / "whole.raw", swap)
    code, values, _ = figures(tmp_path)
    assert code == 0
    assert values["decisions_off"] > 10


def test_v1_a_period_late_shows_in_the_decisions(tmp_path):
    synthetic.whole_run(tmp_path / "whole.raw")

    def delay(data):
        shift = int(round(synthetic.PERIOD / synthetic.STEP))
        for name in ("v(xdut.v1p)", "v(xdut.v1n)"):
            data[name] = np.concatenate([data[name][:shift], data[name][:-shift]])
    rewrite(tmp_path / "whole.raw", delay)
    code, values, _ = figures(tmp_path)
    assert code == 0
    assert values["decisions_off"] > 10


def test_capture_on_the_wrong_edge_shows(tmp_path):
    synthetic.whole_run(tmp_path / "whole.raw")
    raw = tmp_path / "whole.raw"
    from amants.rawfile import read
    data = read(raw)
    data["v(p1d)"] = 1.8 - data["v(p1d)"]
    names = list(data)
    synthetic.write_raw(raw, np.column_stack([data[n] for n in names]), names)
    code, values, _ = figures(tmp_path)
    assert code == 0
    assert values["sndr_db"] < 45 or values["residue_lsb"] > 1


def test_missing_vector_fails(tmp_path):
    synthetic.whole_run(tmp_path / "whole.raw")
    from amants.rawfile import read
    data = read(tmp_path / "whole.raw")
    del data["v(f7)"]
    names = list(data)
    synthetic.write_raw(tmp_path / "whole.raw", np.column_stack([data[n] for n in names]), names)
    code, _, error = figures(tmp_path)
    assert code != 0 and "v(f7)" in error


def test_false_operating_point_fails(tmp_path):
    synthetic.whole_run(tmp_path / "whole.raw")

    def collapse(data):
        data["v(vdd)"][:40] = 1.47
    rewrite(tmp_path / "whole.raw", collapse)
    code, values, error = figures(tmp_path)
    assert code != 0 and not values and "VDD" in error


def test_missing_rawfile_fails(tmp_path):
    code, values, _ = figures(tmp_path)
    assert code != 0 and not values


def test_replay_records_line_up_with_the_codes(tmp_path):
    sys.path.insert(0, str(SCRIPT.parent))
    import whole_post
    from amants import model
    record = synthetic.whole_run(tmp_path / "whole.raw")
    replay = whole_post.main(tmp_path)
    # each transfer holds V1[n], the input sampled for V1[n + 1] and Y1[n]
    start = len(record["x"]) - len(replay["x"]) - 1
    assert np.allclose(replay["x"], record["x"][start:start + len(replay["x"])])
    assert np.array_equal(replay["y1"], record["y1"][start:start + len(replay["x"])])
    v1 = model.replay_stage1(replay["x"], replay["y1"], replay["v1"][0])
    assert model.agreement_pct(4 * replay["v1"] - 1.6 * replay["y1"], 4 * v1 - 1.6 * replay["y1"]) < 1e-9


def test_replay_input_is_read_its_delay_early(tmp_path):
    sys.path.insert(0, str(SCRIPT.parent))
    import whole_post
    record = synthetic.whole_run(tmp_path / "whole.raw")
    on_time = whole_post.main(tmp_path)
    # the synthetic input changes at each period's start, 23 ns before P1E falls
    early = whole_post.main(tmp_path, delay=30e-9)
    late = whole_post.main(tmp_path, delay=-30e-9)
    start = len(record["x"]) - len(on_time["x"]) - 1
    count = len(on_time["x"])
    assert np.allclose(early["x"], record["x"][start - 1:start - 1 + count])
    assert np.allclose(late["x"], record["x"][start + 1:start + 1 + count])
    assert np.allclose(whole_post.main(tmp_path, delay=20e-9)["x"], on_time["x"])
