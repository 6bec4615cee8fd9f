# ==============================================================================
# test_spectrum.py   sine-fit SNDR estimator
# ==============================================================================
import numpy as np
import pytest

from amants.spectrum import sndr_db

N = 128
n = np.arange(N)


def tone(amplitude, cycles, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * n / N + phase)


@pytest.mark.parametrize("spur_bin", [2, 3, 7])
def test_in_band_spur_gives_exact_ratio(spur_bin):
    record = tone(0.4, 5, 0.3) + tone(0.004, spur_bin, 1.1) + 0.05
    assert sndr_db(record, 5) == pytest.approx(40.0, abs=0.01)


def test_spur_amplitude_doubled_costs_six_db():
    base = sndr_db(tone(0.4, 5) + tone(0.002, 3), 5)
    doubled = sndr_db(tone(0.4, 5) + tone(0.004, 3), 5)
    assert base - doubled == pytest.approx(20 * np.log10(2), abs=0.01)


def test_out_of_band_spur_is_not_counted():
    clean = tone(0.4, 5) + tone(1e-5, 3)
    assert sndr_db(clean + tone(0.1, 20), 5) == pytest.approx(sndr_db(clean, 5), abs=0.5)


def test_white_noise_matches_its_band_share():
    rng = np.random.default_rng(7)
    ratios = [10 ** (-sndr_db(tone(0.4, 5) + rng.normal(0, 1e-3, N), 5) / 10) for _ in range(400)]
    # the fit takes 2 of the 16 in-band degrees of freedom with the signal
    expected = 10 * np.log10(0.08 / (1e-6 * 8 / 64) * 16 / 14)
    assert -10 * np.log10(np.mean(ratios)) == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("record", [np.full(N, np.nan), np.zeros((2, N)), np.zeros(8)])
def test_garbled_record_fails(record):
    with pytest.raises(ValueError):
        sndr_db(record, 5)


def test_tone_outside_band_fails():
    with pytest.raises(ValueError):
        sndr_db(tone(0.4, 20), 20)
