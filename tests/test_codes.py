# ==============================================================================
# test_codes.py   capture, decoding and recombination
# ==============================================================================
import numpy as np
import pytest

import ideal_mash
from amants.codes import CodeError, bits, bubbles, crossings, recombine, thermometer, y1_value
from amants.spectrum import sndr_db


def ideal_record(phase, transfer_gain=1.0):
    return ideal_mash.run(ideal_mash.sine(0.4, 5, 128, 17, phase), transfer_gain)


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 4, 401)
    wave = 0.9 - 0.9 * np.cos(np.pi * time)
    assert crossings(time, wave, 0.9, +1) == pytest.approx([0.5, 2.5], abs=1e-4)
    assert crossings(time, wave, 0.9, -1) == pytest.approx([1.5, 3.5], abs=1e-4)


def test_crossing_is_interpolated():
    assert crossings([0, 1], [0, 2], 0.5, +1) == pytest.approx([0.25])


def test_bits_refuse_an_unsettled_level():
    assert list(bits([0.1, 1.7], 1.8)) == [0, 1]
    with pytest.raises(CodeError):
        bits([0.1, 0.9], 1.8)


def test_thermometer_counts_ones():
    assert list(thermometer([[1, 0, 1], [1, 0, 0], [1, 0, 0]])) == [3, 0, 1]
    assert list(thermometer([[1, 0], [0, 1], [1, 1]])) == [2, 2]


def test_bubbles_are_counted():
    assert bubbles([[1, 0, 1], [1, 0, 0], [1, 0, 0]]) == 0
    assert bubbles([[1, 0, 1], [0, 1, 0], [1, 0, 0]]) == 2


@pytest.mark.parametrize("columns", [[[0, 2]], [], [[1, 0, 1]] * 0])
def test_garbled_thermometer_fails(columns):
    with pytest.raises(CodeError):
        thermometer(columns)


def test_y1_levels_in_both_orders():
    assert list(y1_value(high=[0, 0, 1], low=[0, 1, 1])) == [-1, 0, 1]
    assert list(y1_value(high=[1, 0], low=[0, 0])) == [0, -1]


@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 8, endpoint=False))
def test_ideal_modulator_lies_in_the_expected_spread(phase):
    record = ideal_record(phase)
    output = recombine(record["y1"], record["coarse"], record["fine"])[-128:]
    assert 56 <= sndr_db(output, 5) <= 72.5


@pytest.mark.parametrize("shift", [1, -1])
def test_one_sample_slip_of_y1_shows(shift):
    record = ideal_record(0.7)
    output = recombine(np.roll(record["y1"], shift), record["coarse"], record["fine"])[-128:]
    assert sndr_db(output, 5) < 43


def test_wrong_sign_of_stage_two_shows():
    record = ideal_record(0.7)
    output = recombine(record["y1"], 3 - record["coarse"], 15 - record["fine"])[-128:]
    assert sndr_db(output, 5) < 40


def test_beta_hat_twice_too_large_shows():
    record = ideal_record(0.7)
    good = sndr_db(recombine(record["y1"], record["coarse"], record["fine"])[-128:], 5)
    bad = sndr_db(recombine(record["y1"], record["coarse"], record["fine"], beta_hat=4.0)[-128:], 5)
    assert good - bad > 10


def test_records_of_unequal_length_fail():
    with pytest.raises(CodeError):
        recombine([0, 1], [1, 2, 3], [7, 7])
