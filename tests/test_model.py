# ==============================================================================
# test_model.py   modulator model against known answers
# ==============================================================================
from dataclasses import replace

import numpy as np
import pytest

from amants import model
from amants.codes import recombine
from amants.spectrum import sndr_db as record_sndr_db

LONG = 32768
CYCLES = 593


def test_ideal_model_reaches_its_sqnr():
    assert model.sndr_db(level_dbfs=0, length=LONG, cycles=CYCLES) == pytest.approx(70.0, abs=0.5)
    assert model.sndr_db(level_dbfs=-3, length=LONG, cycles=CYCLES) == pytest.approx(67.0, abs=0.5)


def test_ideal_model_matches_the_measurement_equations():
    import ideal_mash
    x = model.tone(-6, 5, 128, extra=100)
    ours, theirs = model.simulate(x, warmup=0), ideal_mash.run(x)
    for key in ("y1", "coarse", "fine"):
        assert np.array_equal(ours[key], theirs[key])


@pytest.mark.parametrize("unit_ratio", [0.93, 1.07])
def test_seven_percent_unit_ratio_fails_the_sndr_row(unit_ratio):
    # the two-step gain off by 7 %, as unlike units between cap corners give
    off = replace(model.IDEAL, gain2=unit_ratio)
    assert model.sndr_db(off, level_dbfs=-3, length=LONG, cycles=CYCLES) < 64


def test_one_sample_slip_of_y1_shows():
    x = model.tone(-3, CYCLES, LONG, extra=1)
    codes = model.simulate(x)
    aligned = recombine(codes["y1"], codes["coarse"], codes["fine"])[:LONG]
    slipped = recombine(np.roll(codes["y1"], 1), codes["coarse"], codes["fine"])[1:LONG + 1]
    assert record_sndr_db(aligned, CYCLES, LONG // 16) > 66
    assert record_sndr_db(slipped, CYCLES, LONG // 16) < 45


def fine_error_lsb(params, level_dbfs):
    codes = model.simulate(model.tone(level_dbfs, 149, 8192), params)
    levels = 0.05 * (2 * codes["fine"] - 15)
    return np.max(np.abs(codes["w"] - levels)) / 0.1


@pytest.mark.parametrize("offset", [0.04, -0.04])
@pytest.mark.parametrize("level_dbfs", [-6, 0])
def test_forty_millivolts_on_q1_and_coarse_is_absorbed(offset, level_dbfs):
    shifted = replace(model.IDEAL, q1_offsets=(0.0, offset), coarse_offsets=(0.0, 0.0, offset))
    assert fine_error_lsb(model.IDEAL, level_dbfs) == pytest.approx(0.5, abs=0.01)
    assert fine_error_lsb(shifted, level_dbfs) <= 0.5 + 1e-9


def test_stage1_gain_error_reaches_the_residue():
    # Cs/Ci 5 % high doubles nothing but moves u by 4 (V1 - V1[0]) 5 %
    x = model.tone(-6, 5, 256)
    codes = model.simulate(x)
    v1 = model.replay_stage1(x, codes["y1"], codes["v1"][0], model.IDEAL)
    assert np.allclose(v1, codes["v1"])
    high = model.replay_stage1(x, codes["y1"], codes["v1"][0], replace(model.IDEAL, gain=0.525))
    expected = 100 * 4 * 0.05 * np.sqrt(np.mean((codes["v1"] - codes["v1"][0]) ** 2)) / 1.6
    u = codes["v1"] * 4 - 1.6 * codes["y1"]
    u_high = high * 4 - 1.6 * codes["y1"]
    assert model.agreement_pct(u, u_high) == pytest.approx(expected, rel=1e-6)
    assert model.agreement_pct(u_high, u) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("pair", [(np.zeros(4), np.zeros(5)), (np.zeros(0), np.zeros(0)),
                                  (np.array([0.1, np.nan]), np.zeros(2))])
def test_garbled_residue_records_fail(pair):
    with pytest.raises(ValueError):
        model.agreement_pct(*pair)


def test_thermal_noise_lands_in_band_at_its_figure():
    noisy = replace(model.IDEAL, noise_uv=400.0)
    x = model.tone(-3, CYCLES, LONG, extra=1)
    quiet_y = model.output(model.simulate(x))[:LONG]
    noisy_y = model.output(model.simulate(x, noisy, seed=3))[:LONG]
    _, quiet = model.inband_error(quiet_y, CYCLES)
    _, loud = model.inband_error(noisy_y, CYCLES)
    assert np.sqrt(loud ** 2 - quiet ** 2) * 1e6 == pytest.approx(400, rel=0.1)


def test_drawn_ratios_spread_as_their_units():
    sigma = model.unit_sigma(1.62)
    cf_spread = [model.drawn_ratios(seed, sigma, 0.0).v1 for seed in range(300)]
    # C1 of 128 units against Cf of 16, averaged over two sides
    expected = 8 * sigma * np.sqrt(1 / 128 + 1 / 16) / np.sqrt(2)
    assert np.mean(cf_spread) == pytest.approx(8.0, abs=4 * expected / np.sqrt(300))
    assert np.std(cf_spread) == pytest.approx(expected, rel=0.15)


def test_exact_transfer_moves_no_fine_code():
    codes = model.simulate(model.tone(-3, 149, 8192))
    assert model.codes_moved(codes, model.IDEAL) == (0.0, 0)


@pytest.mark.parametrize("gain2", [0.9, 1.1])
def test_short_or_long_transfer_moves_fine_codes(gain2):
    # a 10 % transfer error moves a code wherever W lands within 10 % of its
    # step from a threshold
    params = replace(model.IDEAL, gain2=gain2)
    share, largest = model.codes_moved(model.simulate(model.tone(-3, 149, 8192), params), params)
    assert 2 < share < 40
    assert largest == 1


def test_counted_ratios_scale_every_part_by_cf():
    units = {"c1_units": {"y1": 64.0, "coarse": 24.0, "zero": 40.0}, "cf_units": 17.0,
             "dac_units": 15.0}
    ratios = model.counted_ratios(units)
    assert ratios.v1 == pytest.approx(128 / 17)
    assert ratios.y1 == pytest.approx(64 / 17)
    assert ratios.coarse == pytest.approx((8 / 17,) * 3)
    assert ratios.fine == pytest.approx((1 / 17,) * 15)


# ------------------------------------------------------------------------------
# Stage 1 from its block run
# ------------------------------------------------------------------------------
BLOCK_VREF = 0.79914


def block_run(delay=1.5e-9, noise=0.0, seed=4):
    """Synthetic stage-1 block run on a dropped reference, with the input
    held delay before the read instant on ramped transfers."""
    truth = replace(model.IDEAL, vref=BLOCK_VREF, pole=0.9994, gain=0.4982, dac=120e-6,
                    x3=-2e-4, v3=-3e-3, offset=80e-6)
    rng = np.random.default_rng(seed)
    levels = [0.4, -0.8, -0.8, 0.8, -0.6, 0.6, 0.2, -0.4, 0.0, -0.8, -0.6, 0.4, -0.2, 0.6, 0.8, -0.4]
    codes = [0, 0, 0, 0, 0, 1, 0, -1, -1, -1, 0, -1, 0, 0, 1, 0]
    slopes = [4e6, 0, 0, 0, -4e6, 0, -4e6, 0, 4e6, 0, 0, -4e6, 4e6, 0, 0, 0]
    samples, v1 = [], 0.0
    for x, y1, slope in zip(levels, codes, slopes):
        after = model.stage1_step(v1, x - slope * delay, y1, truth) + noise * rng.standard_normal()
        samples.append([x, y1, v1, after, slope])
        v1 = after
    return truth, samples


def test_block_run_steps_back_to_its_fit_rms():
    from amants.blockfit import fit_stage1
    _, samples = block_run(noise=20e-6)
    fit = fit_stage1(samples, BLOCK_VREF)
    assert fit["delay_s"] == pytest.approx(1.5e-9, abs=0.1e-9)
    params = model.stage1_parameters({**fit, "vref": BLOCK_VREF})
    x, y1, before, after, slope = np.asarray(samples).T
    held = x - slope * fit["delay_s"]
    assert model.step_rms_uv(held, y1, before, after, params) == pytest.approx(fit["fit_rms_uv"], rel=0.02)

    # stepped on 0.8 V, every unit of Y1 carries gain x 0.86 mV
    nominal = replace(params, vref=model.VREF)
    assert model.step_rms_uv(held, y1, before, after, nominal) > 10 * fit["fit_rms_uv"]
    # read at the read instant, the ramped transfers carry 3 mV of input
    assert model.step_rms_uv(x, y1, before, after, params) > 10 * fit["fit_rms_uv"]


def test_exact_stage1_steps_with_no_error():
    truth, samples = block_run()
    x, y1, before, after, slope = np.asarray(samples).T
    assert model.step_rms_uv(x - slope * 1.5e-9, y1, before, after, truth) < 1e-6
    assert model.step_rms_uv(x - slope * 3e-9, y1, before, after, truth) > 100


@pytest.mark.parametrize("records", [([], [], [], []), ([0.1], [0], [0.0], [0.1, 0.2]),
                                     ([0.1], [0], [np.nan], [0.1])])
def test_garbled_stage1_records_fail(records):
    with pytest.raises(ValueError):
        model.step_rms_uv(*records)


# ------------------------------------------------------------------------------
# Draws and the error budget
# ------------------------------------------------------------------------------
def test_draws_of_one_seed_are_independent():
    offsets = [model.comparator_offsets(seed)[0][0] for seed in range(1000)]
    ratios = [model.drawn_ratios(seed, model.unit_sigma(1.62), 0.0).v1 for seed in range(1000)]
    assert abs(np.corrcoef(offsets, ratios)[0, 1]) < 0.12
    first = model.comparator_offsets(7)
    assert first == model.comparator_offsets(7)
    assert first != model.comparator_offsets(8)


def test_budget_keeps_pole_and_cubic_in_one_line():
    curved = replace(model.IDEAL, pole=0.99, v3=-0.03)
    draws = [(curved, seed) for seed in (1, 2, 3)]
    budget = model.error_budget(draws, length=2048, cycles=37)
    assert budget["curve"] > 3 * budget["curve_resolution"]
    for name in ("offsets", "thermal", "leak", "short", "distortion"):
        assert abs(budget[name]) <= budget[f"{name}_resolution"] + 1e-9
    assert "pole" not in budget and "resolution" not in budget


def test_budget_needs_two_draws():
    with pytest.raises(ValueError):
        model.error_budget([(model.IDEAL, 1)], length=2048, cycles=37)
