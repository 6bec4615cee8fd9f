# ==============================================================================
# test_decimator.py   bit-true decimation filter and its taps
# ==============================================================================
import numpy as np
import pytest

from amants import decimator, taps
from amants.codes import words
from loading import load

write_taps = load("scripts/write_taps.py", "write_taps")


def run(values):
    return decimator.decimate(np.asarray(values, dtype=np.int64))


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------
def test_taps_files_are_current():
    for path, text in write_taps.outputs().items():
        assert path.read_text() == text, f"{path.name} is stale, run scripts/write_taps.py"


def test_half_bands_have_exact_dc_gain():
    assert decimator.FIRST.sum() == 2 ** taps.HB1_BITS
    assert decimator.SECOND.sum() == 2 ** taps.HB2_BITS
    # every other tap is zero but the centre
    assert decimator.FIRST[[1, 3, 7, 9]].tolist() == [0] * 4
    assert decimator.SECOND[[1, 3, 5, 7, 11, 13, 15, 17]].tolist() == [0] * 8


# ------------------------------------------------------------------------------
# Impulse and DC
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("phase", range(4))
def test_impulse_response_follows_the_taps(phase):
    # HB1 is exact for an impulse of 2^16, so only the last rounding is left
    amplitude = 2 ** 16
    impulse = np.zeros(80, dtype=np.int64)
    impulse[phase] = amplitude
    out = run(impulse).words
    lag = 4 * np.arange(len(out)) + 3 - phase
    expected = np.array([amplitude * decimator.impulse_response()[k] if 0 <= k < decimator.SPAN else 0.0
                         for k in lag])
    assert np.max(np.abs(out - expected)) <= 0.5
    assert np.any(out)


def test_impulse_response_is_the_two_stages():
    expected = np.convolve(decimator.FIRST, np.kron(decimator.SECOND, [1, 0])[:-1])
    assert np.array_equal(decimator.impulse_response() * 2 ** 28, expected)
    assert len(expected) == decimator.SPAN == 47


@pytest.mark.parametrize("level", [12345, -12345, 1, -1])
def test_dc_gain_is_exactly_one(level):
    out = run(np.full(200, level)).words
    assert np.all(out[decimator.complete(len(out))] == level)


# ------------------------------------------------------------------------------
# Steps and the largest values
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("level", [36352, 97185])
def test_full_scale_step_stays_in_its_widths(level):
    result = run(np.concatenate((np.full(100, -level), np.full(100, level))))
    assert result.overflows == 0
    assert result.words[-1] == level and result.words[20] == -level
    assert np.max(np.abs(result.words)) < 2 ** 17


@pytest.mark.parametrize("sign", [1, -1])
def test_extreme_codes_reach_the_bound(sign):
    codes = decimator.extreme_codes("output", sign)
    out = run(words(codes["y1"], codes["coarse"], codes["fine"], 0x80, 0x80)).words
    bound = decimator.largest(decimator.impulse_response(), 0x80 * 0x80, 48 * 0x80 + 3840)
    assert bound == pytest.approx(30546.36, abs=0.01)
    assert out[-1] == sign * round(bound)


def test_unknown_node_fails():
    with pytest.raises(decimator.DecimatorError):
        decimator.extreme_codes("input")


def test_bound_of_a_two_tap_node():
    # x[n] + x[n-1] = g (Y1[n] + Y1[n-1]) + s[n] - s[n-2]
    assert decimator.largest([1, 1], 100, 10) == 2 * 100 + 2 * 10
    assert decimator.largest([1, -1], 100, 10) == 2 * 100 + 4 * 10


# ------------------------------------------------------------------------------
# Response
# ------------------------------------------------------------------------------
def test_response_zeros_and_dc():
    assert abs(decimator.response(0.0)[0]) == pytest.approx(1.0, abs=1e-12)
    assert abs(decimator.response(5e6)[0]) < 1e-12
    assert abs(decimator.response(10e6)[0]) < 1e-12


def test_folded_bands_at_five_megasamples():
    assert decimator.folded_bands() == [(3.75e6, 6.25e6), (8.75e6, 10e6)]


def test_passband_and_stopband_figures():
    assert decimator.ripple_db() < 0.05
    assert decimator.rejection_db() == pytest.approx(87.0, abs=0.1)


def test_completeness_after_reset_and_pin_changes():
    assert np.flatnonzero(decimator.complete(20))[0] == 11
    # word 4 disturbed: outputs 11 (words 1..47) and 12 (words 5..51)
    assert np.flatnonzero(decimator.complete(20, disturbed=[4]))[0] == 12
    assert np.flatnonzero(decimator.complete(20, disturbed=[5]))[0] == 13
    assert np.flatnonzero(decimator.complete(30, disturbed=[5, 60]))[:3].tolist() == [13, 14, 26]


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[], [1.5, 2.0], [2 ** 17], [-(2 ** 17) - 1], [[1, 2], [3, 4]]])
def test_garbled_words_fail(values):
    with pytest.raises(decimator.DecimatorError):
        decimator.decimate(np.asarray(values))


# ------------------------------------------------------------------------------
# Integer recombination
# ------------------------------------------------------------------------------
def test_words_of_the_largest_design_steps():
    assert words([1, 1], [0, 3], [0, 15], 0x80, 0x80).tolist() == [36352]
    assert words([-1, -1], [3, 0], [15, 0], 0x80, 0x80).tolist() == [-36352]
    assert words([1, 1], [0, 3], [0, 15], 0xFF, 0xFF).tolist() == [97185]


def test_words_weigh_each_code_with_its_own_pins():
    # the step from C = 0 under b = 1 to C = 3 under b = 2
    assert words([0, 0], [0, 3], [7, 7], [1, 1], [1, 2]).tolist() == [16 * 2 * 3 + 16 * 1 * 3]
