# ==============================================================================
# test_rawfile.py   ngspice binary rawfile reader
# ==============================================================================
import numpy as np
import pytest

from amants.rawfile import RawFileError, read

from synthetic import write_raw as write_any

NAMES = ("time", "v(a)", "i(vdd)")


def write_raw(path, values, points=None, flags="real"):
    write_any(path, values, NAMES, points, flags)


def test_values_come_back_by_name(tmp_path):
    values = [[0.0, 0.1, -1e-3], [1e-9, 0.2, -2e-3], [2e-9, 1.7, -3e-3]]
    write_raw(tmp_path / "a.raw", values)
    data = read(tmp_path / "a.raw")
    assert list(data) == list(NAMES)
    assert data["v(a)"] == pytest.approx([0.1, 0.2, 1.7])
    assert data["i(vdd)"] == pytest.approx([-1e-3, -2e-3, -3e-3])


def test_truncated_file_fails(tmp_path):
    write_raw(tmp_path / "a.raw", [[0, 1, 2]], points=5)
    with pytest.raises(RawFileError):
        read(tmp_path / "a.raw")


def test_ascii_or_complex_file_fails(tmp_path):
    (tmp_path / "b.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(RawFileError):
        read(tmp_path / "b.raw")
    write_raw(tmp_path / "c.raw", [[0, 1, 2]], flags="complex")
    with pytest.raises(RawFileError):
        read(tmp_path / "c.raw")


def test_nan_fails(tmp_path):
    write_raw(tmp_path / "d.raw", [[0, np.nan, 2]])
    with pytest.raises(RawFileError):
        read(tmp_path / "d.raw")


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read(tmp_path / "none.raw")
