# ==============================================================================
# test_residue.py   residue figure against the two-step quantizer's input
# ==============================================================================
import numpy as np
import pytest

import ideal_mash
from amants.codes import CodeError
from amants.residue import distances_lsb, residue_lsb


def figure(record, y1_sign=1):
    keys = ("w_before", "v1", "y1", "coarse", "fine")
    values = [record[key][-128:] for key in keys]
    values[2] = y1_sign * values[2]
    return residue_lsb(*values)


def test_ideal_residue_is_half_an_lsb():
    record = ideal_mash.run(ideal_mash.sine(0.4, 5, 128, 17))
    assert 0.45 <= figure(record) <= 0.5 + 1e-9


def test_settling_error_of_five_percent_shows():
    record = ideal_mash.run(ideal_mash.sine(0.4, 5, 128, 17), transfer_gain=0.95)
    assert figure(record) > 0.6


def test_wrong_sign_of_y1_shows():
    record = ideal_mash.run(ideal_mash.sine(0.4, 5, 128, 17, 0.4))
    assert figure(record, y1_sign=-1) > 1.0


def test_single_transfer_by_hand():
    # W 0.1, V1 0.25, Y1 1, C 2: W_ref = 0.1 + 2 - 3.2 - 0.4 = -1.5; F 0 is -0.75 V
    assert distances_lsb([0.1], [0.25], [1], [2], [0]) == pytest.approx([7.5])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_sample_is_taken_in_either_order(order):
    levels = np.array([0.02, 0.09])[list(order)]
    fine = np.array([7, 7])
    # C 1 adds 0.4 V and F 7 stands for -0.05 V
    w_before = -0.45 + levels
    assert residue_lsb(w_before, [0, 0], [0, 0], [1, 1], fine) == pytest.approx(0.9)


def test_missing_samples_fail():
    with pytest.raises(CodeError):
        residue_lsb([0.1, 0.2], [0.1], [0], [1], [7])
    with pytest.raises(CodeError):
        residue_lsb([], [], [], [], [])
