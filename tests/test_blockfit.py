# ==============================================================================
# test_blockfit.py   block transfer fits and capacitor counts
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from amants.blockfit import (FitError, count_units, drawn_ratios, fine_level, fit_stage1, fit_stage2,
                             stage2_change)

ROOT = Path(__file__).resolve().parent.parent
VREF = 0.79

# the bench's own stage-1 sequence: (X, Y1), warm-up first
STAGE1 = [
    (0.8, 0),
    (0.4, 0), (-0.8, 0), (-0.8, 0), (0.8, 0), (-0.6, 0), (0.6, 1), (0.2, 0), (-0.4, -1),
    (0.0, -1), (-0.8, -1), (-0.6, 0), (0.4, -1), (-0.2, 0), (0.6, 0), (0.8, 1), (-0.4, 0),
]


# ------------------------------------------------------------------------------
# Synthetic transfers
# ------------------------------------------------------------------------------
def stage1_samples(pole, gain, x3, v3, offset, dac=0.0, noise=0.0, seed=1):
    rng = np.random.default_rng(seed)
    samples, v1 = [], 0.0
    for x, y1 in STAGE1[1:]:
        drive = pole * v1 + gain * (x - VREF * y1) + dac * y1 + x3 * x ** 3 + offset
        after = drive
        for _ in range(50):
            after = drive + v3 * after ** 3
        after += noise * rng.standard_normal()
        samples.append([x, y1, v1, after])
        v1 = after
    return samples


def stage2_samples(hold, gain, d3, offset, fine=None, noise=0.0, seed=2):
    rng = np.random.default_rng(seed)
    changes = [-0.24, -0.4, -0.32, 0.48, 0.24, 0.16, -0.24, 0.24, 0.08, -0.16]
    codes = [7, 4, 5, 7, 13, 10, 7, 2, 10, 8]
    samples, w = [], 0.0
    for change, code in zip(changes, codes):
        returned = float(fine_level(code, VREF))
        end = hold * w - (hold if fine is None else fine) * returned + gain * change + d3 * change ** 3 + offset
        end += noise * rng.standard_normal()
        samples.append([change, w, returned, end])
        w = end
    return samples


# ------------------------------------------------------------------------------
# Stage 1
# ------------------------------------------------------------------------------
def test_stage1_coefficients_come_back():
    fit = fit_stage1(stage1_samples(0.9996, 0.4985, -3e-4, 2e-3, 150e-6, dac=170e-6), VREF)
    assert fit["pole"] == pytest.approx(0.9996, abs=1e-9)
    assert fit["gain"] == pytest.approx(0.4985, abs=1e-9)
    assert fit["dac"] == pytest.approx(170e-6, abs=1e-10)
    assert fit["x3"] == pytest.approx(-3e-4, abs=1e-9)
    assert fit["v3"] == pytest.approx(2e-3, abs=1e-9)
    assert fit["offset"] == pytest.approx(150e-6, abs=1e-10)
    assert fit["fit_rms_uv"] < 1e-3


def test_stage1_ideal_integrator():
    fit = fit_stage1(stage1_samples(1.0, 0.5, 0.0, 0.0, 0.0), VREF)
    assert fit["pole"] == pytest.approx(1.0, abs=1e-9)
    assert fit["gain"] == pytest.approx(0.5, abs=1e-9)
    assert abs(fit["x3"]) < 1e-9 and abs(fit["v3"]) < 1e-9


def test_stage1_halved_gain_and_swapped_signs_are_seen():
    fit = fit_stage1(stage1_samples(0.999, 0.25, 3e-4, -2e-3, -1e-4, dac=-170e-6), VREF)
    assert fit["gain"] == pytest.approx(0.25, abs=1e-9)
    assert fit["dac"] == pytest.approx(-170e-6, abs=1e-10)
    assert fit["x3"] == pytest.approx(3e-4, abs=1e-9)
    assert fit["v3"] == pytest.approx(-2e-3, abs=1e-9)
    assert fit["offset"] == pytest.approx(-1e-4, abs=1e-10)


def test_stage1_dac_reference_is_used():
    samples = stage1_samples(1.0, 0.5, 0.0, 0.0, 0.0)
    fit = fit_stage1(samples, 2 * VREF)
    assert fit["dac"] == pytest.approx(0.5 * VREF, abs=1e-9)


def test_stage1_noise_shows_in_the_rms():
    fit = fit_stage1(stage1_samples(0.9996, 0.4985, 0.0, 0.0, 0.0, noise=20e-6), VREF)
    assert 5 < fit["fit_rms_uv"] < 25
    for name, truth in (("pole", 0.9996), ("gain", 0.4985), ("x3", 0.0), ("v3", 0.0)):
        assert 0 < fit["sigma"][name] < 1e-3
        assert abs(fit[name] - truth) < 4 * fit["sigma"][name]


def test_standard_errors_vanish_without_noise():
    fit = fit_stage1(stage1_samples(0.9996, 0.4985, 0.0, 0.0, 0.0), VREF)
    assert max(fit["sigma"].values()) < 1e-9


@pytest.mark.parametrize("garble", [
    lambda s: s[:8],
    lambda s: [row[:3] for row in s],
    lambda s: [[np.nan, *row[1:]] if i == 3 else row for i, row in enumerate(s)],
    lambda s: [[row[0], 2, *row[2:]] if i == 2 else row for i, row in enumerate(s)],
    lambda s: [[abs(row[0]), *row[1:]] for row in s],
    lambda s: [[0.4, row[1], 0.0, 0.2 * row[1]] for row in s],
    lambda s: [[row[0], abs(row[1]), *row[2:]] for row in s],
])
def test_stage1_garbled_samples_fail(garble):
    with pytest.raises(FitError):
        fit_stage1(garble(stage1_samples(0.9996, 0.4985, 0.0, 0.0, 0.0)), VREF)


@pytest.mark.parametrize("delay", [1.5e-9, -0.7e-9])
def test_stage1_delay_of_the_held_input_comes_back(delay):
    slopes = [4e6, 0, 0, 0, -4e6, 0, -4e6, 0, 4e6, 0, 0, -4e6, 4e6, 0, 0, 0]
    samples, v1 = [], 0.0
    for (x, y1), slope in zip(STAGE1[1:], slopes):
        after = 0.9996 * v1 + 0.4985 * (x - slope * delay - VREF * y1)
        samples.append([x, y1, v1, after, slope])
        v1 = after
    fit = fit_stage1(samples, VREF)
    assert fit["delay_s"] == pytest.approx(delay, abs=1e-13)
    assert fit["gain"] == pytest.approx(0.4985, abs=1e-9)
    assert fit["sigma"]["delay_s"] < 1e-12


def test_stage1_without_slopes_has_no_delay():
    fit = fit_stage1(stage1_samples(0.9996, 0.4985, 0.0, 0.0, 0.0), VREF)
    assert fit["delay_s"] == 0.0


def test_stage1_slopes_of_one_sign_fail():
    samples = [row + [4e6 if index % 3 == 0 else 0.0]
               for index, row in enumerate(stage1_samples(0.9996, 0.4985, 0.0, 0.0, 0.0))]
    with pytest.raises(FitError):
        fit_stage1(samples, VREF)


def test_stage1_needs_a_positive_reference():
    with pytest.raises(FitError):
        fit_stage1(stage1_samples(1.0, 0.5, 0.0, 0.0, 0.0), 0.0)


# ------------------------------------------------------------------------------
# Stage 2
# ------------------------------------------------------------------------------
def test_change_and_fine_level():
    assert stage2_change(0.6, 1, 3, 0.8) == pytest.approx(4.8 - 3.2 - 1.2)
    assert stage2_change(-0.6, -1, 0, 0.8) == pytest.approx(-4.8 + 3.2 + 1.2)
    assert stage2_change(0.05, 0, 2, 0.8) == pytest.approx(0.0)
    assert fine_level(7, 0.8) == pytest.approx(-0.05)
    assert fine_level(15, 0.8) == pytest.approx(0.75)
    assert fine_level(0, 0.8) == pytest.approx(-0.75)


@pytest.mark.parametrize("call", [
    lambda: stage2_change(0.1, 2, 1, 0.8),
    lambda: stage2_change(0.1, 0, 4, 0.8),
    lambda: stage2_change(0.1, 0.5, 1, 0.8),
    lambda: fine_level(16, 0.8),
    lambda: fine_level(-1, 0.8),
])
def test_codes_out_of_range_fail(call):
    with pytest.raises(FitError):
        call()


def test_stage2_coefficients_come_back():
    fit = fit_stage2(stage2_samples(0.997, 0.994, -0.01, 300e-6, fine=0.993))
    assert fit["hold"] == pytest.approx(0.997, abs=1e-9)
    assert fit["fine"] == pytest.approx(0.993, abs=1e-9)
    assert fit["gain"] == pytest.approx(0.994, abs=1e-9)
    assert fit["d3"] == pytest.approx(-0.01, abs=1e-9)
    assert fit["offset"] == pytest.approx(300e-6, abs=1e-10)


def test_stage2_halved_gain_and_swapped_sign_are_seen():
    fit = fit_stage2(stage2_samples(0.5, 2.0, 0.01, -300e-6))
    assert fit["hold"] == pytest.approx(0.5, abs=1e-9)
    assert fit["fine"] == pytest.approx(0.5, abs=1e-9)
    assert fit["gain"] == pytest.approx(2.0, abs=1e-9)
    assert fit["d3"] == pytest.approx(0.01, abs=1e-9)


@pytest.mark.parametrize("garble", [
    lambda s: s[:5],
    lambda s: [row + [0.0] for row in s],
    lambda s: [[*row[:3], np.inf] if i == 4 else row for i, row in enumerate(s)],
    lambda s: [[abs(row[0]), *row[1:]] for row in s],
    lambda s: [[row[0], 0.0, 0.0, row[3]] for row in s],
    lambda s: [[row[0], row[1], abs(row[2]), row[3]] for row in s],
])
def test_stage2_garbled_samples_fail(garble):
    with pytest.raises(FitError):
        fit_stage2(garble(stage2_samples(0.997, 0.994, 0.0, 0.0)))


# ------------------------------------------------------------------------------
# Capacitor units
# ------------------------------------------------------------------------------
def cells(*names):
    return "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names)


def test_drawn_cells_count_as_the_plan():
    units = count_units(cells("integrator", "ota1", "bootstrap"), cells("residue", "ota2"))
    assert units["cs_units"] == 10 and units["ci_units"] == 20
    assert units["c1_units"] == {"y1": 64, "coarse": 24, "zero": 40}
    assert units["cf_units"] == 16 and units["dac_units"] == 15
    assert units["cs_ci"] == pytest.approx(0.5)
    assert units["c1_cf"] == pytest.approx(8.0)
    assert units["unit_area_um2"]["stage1"] == pytest.approx(6.92 ** 2)
    assert units["unit_area_um2"]["stage2"] == pytest.approx(1.62 ** 2)


INTEGRATOR = """
.subckt integrator INP INN P2E FBP FBN
XBP INP BSP sw
XBN INN BSN sw
XCSP TSP BSP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m={cs_p} mult={cs_p}
XCSN TSN BSN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m={cs_n} mult={cs_n}
XDUM TSP TSP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=2
XTP TSP P2E SUMN 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
XTN SUMP P2E TSN 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
XCIP SUMN FBP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m={ci_p}
XCIN SUMP FBN sky130_fd_pr__cap_mim_m3_1 w={ci_w} l=6.92 m=20
.ends
.subckt sw A B
R1 A B 100
.ends
"""


def integrator(cs_p=10, cs_n=10, ci_p=20, ci_w=6.92):
    return INTEGRATOR.format(cs_p=cs_p, cs_n=cs_n, ci_p=ci_p, ci_w=ci_w)


def test_flat_integrator_with_m_counts():
    units = count_units(integrator(), cells("residue"))
    assert units["cs_units"] == 10 and units["ci_units"] == 20
    assert units["cs_ci"] == pytest.approx(0.5)


@pytest.mark.parametrize("cs_p, cs_n", [(9, 10), (10, 9)])
def test_unequal_sides_show_in_both_orders(cs_p, cs_n):
    units = count_units(integrator(cs_p=cs_p, cs_n=cs_n), cells("residue"))
    assert units["cs_units"] == pytest.approx(9.5)
    assert {units["sides"]["p"]["cs_units"], units["sides"]["n"]["cs_units"]} == {9, 10}
    assert units["cs_ci"] == pytest.approx(0.475)


def test_doubled_ci_halves_the_ratio():
    assert count_units(integrator(ci_p=40), cells("residue"))["sides"]["p"]["cs_ci"] == pytest.approx(0.25)


@pytest.mark.parametrize("text", [
    ".subckt integrator A B FBP FBN\nR1 A B 1\n.ends\n",
    integrator(ci_w=7.0),
    integrator().replace("m={cs_p} mult={cs_p}".format(cs_p=10), "m=10 mult=5"),
    "",
])
def test_missing_or_garbled_capacitors_fail(text):
    with pytest.raises(ValueError):
        count_units(text, cells("residue"))


def test_drawn_ratios_follow_the_counted_units():
    units = {"c1_units": {"y1": 64.0, "coarse": 24.0, "zero": 48.0}, "cf_units": 16.0,
             "dac_units": 15.0}
    ratios = drawn_ratios(units)
    assert ratios == pytest.approx({"v1": 8.5, "y1": 4.0, "coarse": 0.5, "fine": 1 / 16})
    # C1 on V1 one segment high moves the V1 term alone
    assert stage2_change(0.1, 0, 2, 0.8, ratios) == pytest.approx(0.85 - 0.4)
    assert stage2_change(0.1, 0, 2, 0.8) == pytest.approx(0.8 - 0.4)
    assert fine_level(15, 0.8, {**ratios, "fine": 1 / 17}) == pytest.approx(0.8 * 15 / 17)


def test_ratios_without_feedback_units_fail():
    with pytest.raises(FitError):
        drawn_ratios({"c1_units": {"y1": 64, "coarse": 24, "zero": 40}, "cf_units": 0, "dac_units": 15})
