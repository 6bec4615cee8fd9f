# ==============================================================================
# test_decisions.py   Q1 and coarse decisions against V1
# ==============================================================================
import numpy as np
import pytest

import ideal_mash
from amants.codes import CodeError
from amants.decisions import decisions_off, worst_mv, wrong_side


def ideal_bits(v1):
    """Q1 and coarse bits that an ideal quantizer gives for each V1."""
    v1 = np.asarray(v1, float)
    q1 = np.array([v1 > -0.2, v1 > 0.2]).astype(int)
    y1 = q1.sum(axis=0) - 1
    u = 4 * v1 - 1.6 * y1
    coarse = np.array([u > t for t in ideal_mash.COARSE_THRESHOLDS]).astype(int)
    return q1, coarse


def ideal_record():
    record = ideal_mash.run(ideal_mash.sine(0.4, 5, 128, 17, 0.3))
    v1 = record["v1"][-128:]
    q1, coarse = ideal_bits(v1)
    return v1, q1, coarse


def test_ideal_quantizer_has_no_decision_off():
    v1, q1, coarse = ideal_record()
    assert decisions_off(v1, q1, coarse) == 0
    assert worst_mv(v1, q1, coarse) == 0


def test_single_decisions_by_hand():
    # V1 0.25: Q1 gives Y1 +1, so the coarse thresholds are 0.3, 0.4, 0.5 V
    assert decisions_off([0.25], [[1], [1]], [[0], [0], [0]]) == 0
    # V1 0.275 with C0 low is 25 mV off, inside the margin
    assert decisions_off([0.275], [[1], [1]], [[0], [0], [0]]) == 0
    # V1 0.35 with C0 low is 50 mV off; with C1 high as well, 50 mV again
    assert decisions_off([0.35], [[1], [1]], [[0], [0], [0]]) == 1
    assert decisions_off([0.35], [[1], [1]], [[0], [1], [0]]) == 2
    # Y1 0 at V1 0.25: Q1 high is 50 mV off, and the coarse now see -0.1, 0, 0.1
    assert decisions_off([0.25], [[1], [0]], [[1], [1], [1]]) == 1
    assert worst_mv([0.25], [[1], [0]], [[1], [1], [1]]) == pytest.approx(50)


def test_wrong_sides_have_the_right_size():
    # Y1 -1 at V1 -0.05: thresholds -0.5, -0.4, -0.3 for the coarse
    side = wrong_side([-0.05], [[0], [0]], [[0], [0], [1]])
    assert side[:, 0] == pytest.approx([0.15, 0, 0.45, 0.35, 0])


def test_swapped_q1_bits_show():
    v1, q1, coarse = ideal_record()
    assert decisions_off(v1, q1[::-1], coarse) > 0


def test_inverted_coarse_bits_show():
    v1, q1, coarse = ideal_record()
    assert decisions_off(v1, q1, 1 - coarse) > 10


def test_sign_of_v1_shows():
    v1, q1, coarse = ideal_record()
    assert decisions_off(-v1, q1, coarse) > 10


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_thresholds_off_by_two_show(scale):
    v1, _, _ = ideal_record()
    q1, coarse = ideal_bits(v1 * scale)
    assert decisions_off(v1, q1, coarse) > 0


def test_coarse_thresholds_follow_y1():
    v1, q1, coarse = ideal_record()
    fixed = np.array([4 * v1 > t for t in ideal_mash.COARSE_THRESHOLDS]).astype(int)
    assert decisions_off(v1, q1, fixed) > 0
    assert np.any(fixed != coarse)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_taken_in_either_order(order):
    v1 = np.array([0.24, 0.27])[list(order)]
    q1 = np.array([[1, 1], [0, 0]])
    coarse = np.array([[1, 1], [1, 1], [1, 1]])
    assert worst_mv(v1, q1, coarse) == pytest.approx(70)
    assert decisions_off(v1, q1, coarse) == 2


@pytest.mark.parametrize("v1, q1, coarse", [
    ([0.1, 0.2], [[1], [0]], [[1], [1], [0]]),
    ([0.1], [[1], [0], [0]], [[1], [1], [0]]),
    ([0.1], [[1], [0]], [[1], [1]]),
    ([0.1], [[2], [0]], [[1], [1], [0]]),
    ([np.nan], [[1], [0]], [[1], [1], [0]]),
    ([], [[], []], [[], [], []]),
])
def test_missing_or_garbled_input_fails(v1, q1, coarse):
    with pytest.raises(CodeError):
        decisions_off(v1, q1, coarse)
