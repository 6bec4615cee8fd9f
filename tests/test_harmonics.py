# ==============================================================================
# test_harmonics.py   harmonic level of a coherent sine
# ==============================================================================
import numpy as np
import pytest

from amants.harmonics import harmonic_dbc

N = 64
n = np.arange(N)


def tone(amplitude, cycles, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * n / N + phase)


def test_known_third_harmonic():
    record = 0.9 + tone(0.4, 3, 0.2) + tone(0.4e-3, 9, 1.3)
    assert harmonic_dbc(record, 3) == pytest.approx(-60.0, abs=0.01)


def test_doubled_harmonic_reads_six_db_higher():
    low = harmonic_dbc(tone(0.4, 3) + tone(1e-4, 9), 3)
    high = harmonic_dbc(tone(0.4, 3) + tone(2e-4, 9), 3)
    assert high - low == pytest.approx(20 * np.log10(2), abs=0.01)


def test_order_picks_its_own_harmonic():
    record = tone(0.4, 3) + tone(4e-3, 6) + tone(4e-4, 9)
    assert harmonic_dbc(record, 3, order=2) == pytest.approx(-40.0, abs=0.01)
    assert harmonic_dbc(record, 3, order=3) == pytest.approx(-60.0, abs=0.01)


def test_sign_of_the_harmonic_does_not_matter():
    assert harmonic_dbc(tone(0.4, 3) - tone(4e-4, 9), 3) == pytest.approx(-60.0, abs=0.01)


def test_folded_harmonic_is_found():
    # 3 x 13 cycles of 64 folds to bin 25
    record = tone(0.4, 13) + tone(4e-4, 25, 0.7)
    assert harmonic_dbc(record, 13) == pytest.approx(-60.0, abs=0.01)


def test_harmonic_on_the_fundamental_is_refused():
    with pytest.raises(ValueError):
        harmonic_dbc(tone(0.4, 16), 16)


@pytest.mark.parametrize("record", [np.zeros(8), np.full(N, np.nan), np.zeros((2, N))])
def test_garbled_records_fail(record):
    with pytest.raises(ValueError):
        harmonic_dbc(record, 3)
