# ==============================================================================
# test_cases.py   recombination test cases
# ==============================================================================
import numpy as np
import pytest

from amants import decimator
from amants.codes import recombine, thermometer
from loading import ROOT, load

write_cases = load("scripts/write_cases.py", "write_cases")


# ------------------------------------------------------------------------------
# Output word
# ------------------------------------------------------------------------------
def test_word_of_the_largest_design_step():
    # Y1 = +1 while stage 2 rises from C = 0, F = 0 to C = 3, F = 15
    volts = 0.8 + ((0.6 + 0.75 / 2) - (-0.6 - 0.75 / 2)) / 2
    assert write_cases.to_word(volts, 0x80, 0x80) == 36352
    assert write_cases.to_word(-volts, 0x80, 0x80) == -36352


def test_word_scales_with_both_pins():
    assert write_cases.to_word(0.8, 0x80, 0x40) == 8192
    assert write_cases.to_word(0.8, 0x40, 0x80) == 8192
    assert write_cases.to_word(0.8, 0xFF, 0x01) == 255


def test_word_refuses_a_fraction_of_an_lsb():
    with pytest.raises(write_cases.CaseError):
        write_cases.to_word(0.001, 0x80, 0x80)


def test_word_refuses_an_overflow():
    with pytest.raises(write_cases.CaseError):
        write_cases.to_word(1.7, 0xFF, 0xFF)


def test_recombined_sine_is_exact_in_the_word():
    codes = write_cases.sine_codes(-3, 7, 64)
    volts = recombine(codes["y1"], codes["coarse"], codes["fine"], 1.96875, 2.046875)
    words = write_cases.to_word(volts, 0x7E, 0x83)
    assert np.allclose(words * 0.8 / (0x7E * 0x83), volts, atol=1e-12)


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
def test_thermometer_pins_count_back():
    counts = np.array([0, 1, 7, 15])
    rows = write_cases.thermometer_bits(counts, 15)
    assert list(thermometer(rows.T)) == list(counts)
    assert write_cases.pin_text(rows[1]) == "0" * 14 + "1"


def test_bubbles_keep_the_count_and_move_the_ones():
    counts = np.full(50, 7)
    rows = write_cases.thermometer_bits(counts, 15, np.random.default_rng(1))
    assert list(thermometer(rows.T)) == list(counts)
    assert np.any(rows != write_cases.thermometer_bits(counts, 15))


@pytest.mark.parametrize("count", [-1, 4])
def test_count_outside_the_code_fails(count):
    with pytest.raises(write_cases.CaseError):
        write_cases.thermometer_bits([count], 3)


# ------------------------------------------------------------------------------
# Clock lines
# ------------------------------------------------------------------------------
def codes(y1, coarse, fine):
    return {"y1": np.array(y1), "coarse": np.array(coarse), "fine": np.array(fine)}


def fields(line):
    return line.split()


def test_outputs_follow_their_codes_by_the_latency():
    lines = write_cases.stream_lines(codes([1, 1, -1, 0], [0, 3, 3, 1], [0, 15, 7, 8]))
    assert [fields(line)[6] for line in lines] == ["0", "0", "1", "1"]
    assert [int(fields(line)[7]) for line in lines] == [0, 0, 36352, -20480]
    assert fields(lines[1])[1:4] == ["11", "111", "1" * 15]


def test_slip_moves_y1_alone():
    stream = codes([1, -1, 0, 1], [0, 3, 1, 2], [4, 9, 2, 11])
    aligned = write_cases.stream_lines(stream)
    slipped = write_cases.stream_lines(stream, y1_slip=True)
    assert [fields(line)[1] for line in slipped] == ["11", "11", "00", "01"]
    assert [fields(line)[2:] for line in slipped] == [fields(line)[2:] for line in aligned]


def test_reset_lines_leave_the_data_unknown():
    (line,) = write_cases.reset_lines(1)
    assert fields(line)[0] == "1"
    assert set("".join(fields(line)[1:6])) == {"x"}
    assert fields(line)[6:] == ["0", "0", "0", "0"]


def test_committed_cases_are_current():
    for name, (description, lines) in write_cases.cases().items():
        path = ROOT / "tests" / "cases" / f"logic_{name}.txt"
        assert path.read_text() == write_cases.case_text(description, lines), path.name


# ------------------------------------------------------------------------------
# Decimated words
# ------------------------------------------------------------------------------
def decimated(lines):
    return [(int(fields(line)[8]), int(fields(line)[9])) for line in lines]


def test_decimated_words_follow_their_last_word_by_the_latency():
    stream = write_cases.sine_codes(-3, 7, 256)
    lines = decimated(write_cases.stream_lines(stream))
    strobes = [n for n, (flag, _) in enumerate(lines) if flag]
    # word i at line i + 2, decimated word m at line 4m + 8, flagged from m = 11
    assert strobes[:3] == [52, 56, 60]
    recombined = write_cases.to_word(recombine(stream["y1"], stream["coarse"], stream["fine"]), 0x80, 0x80)
    assert lines[52][1] == decimator.decimate(recombined).words[11]
    assert lines[53] == (0, lines[52][1])


@pytest.mark.parametrize("line", [300, 301, 302, 303])
def test_flagged_words_after_a_pin_change_match_a_clean_stream(line):
    stream = write_cases.sine_codes(-3, 37, 600)
    changed = decimated(write_cases.stream_lines(stream, changes=[(line, 0x7E, 0x83)]))
    clean = decimated(write_cases.stream_lines(stream, 0x7E, 0x83))
    # the word of line n + 2 is the one disturbed, so decimated words from
    # line n + 3 on reach it, and the first flagged one starts after it
    after = [n for n, (flag, _) in enumerate(changed) if flag and n >= line + 3]
    assert line + 50 <= after[0] <= line + 53
    assert all(changed[n] == clean[n] for n in after)
    assert all(flag == 0 for flag, _ in changed[line + 3:after[0]])
    assert changed[:line + 3] == decimated(write_cases.stream_lines(stream))[:line + 3]
