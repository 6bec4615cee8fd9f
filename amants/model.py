# ==============================================================================
# model.py   difference equations of the Amants modulator
# ==============================================================================
"""Stage 1 integrates the input less the Y1 DAC,

    V1[n+1] = pole V1[n] + gain (X[n] - VREF Y1[n]) + dac Y1[n]
              + x3 X[n]^3 + v3 V1[n+1]^3 + offset,

Q1 decides Y1 on V1 at +-0.2 V, the coarse flash decides C on V1 against the
taps that Y1 selects, and one transfer of stage 2 gives

    D[n] = r_v1 V1[n] - r_y1 VREF Y1[n] - VREF sum_b r_c[b] (2 bit_b - 1)
    W[n] = hold W[n-1] - fine f[n-1] + gain2 D[n] + d3 D[n]^3 + offset2
    f[n] = VREF sum_j r_f[j] (2 bit_j - 1)

with the fine flash deciding F on W. The ratios are 8, 4, 1/2 and 1/16 when
drawn exactly. The output is recombined with the design values of alpha and
beta, so any analog gain that misses them leaks E1."""

from bisect import bisect_left
from dataclasses import dataclass, field, replace

import numpy as np

from amants.codes import recombine
from amants.spectrum import band_power, sine_fit

VREF = 0.8
SAMPLE_RATE = 20e6
OSR = 8
FULL_SCALE = 0.8

Q1_THRESHOLDS = (-0.2, 0.2)
COARSE_RESIDUE_THRESHOLDS = (-0.4, 0.0, 0.4)
FINE_THRESHOLDS = tuple(0.1 * (j - 7) for j in range(15))

# ------------------------------------------------------------------------------
# Capacitor units of stage 2, per side
# ------------------------------------------------------------------------------
UNITS_CF = 16
UNITS_Y1 = 64
UNITS_COARSE_BIT = 8
UNITS_ZERO = 40
UNITS_FINE_BIT = 1
UNITS_CS = 10
UNITS_CI = 20

# kit's MIM area mismatch, as a fraction for 1 um2 of drawn-plus-edge area
MIM_MISMATCH = 4.7e-3

# One random stream each for the thermal noise, the MIM units and the
# comparator offsets, so that one seed's draws are independent of each other
NOISE_STREAM = 1
UNIT_STREAM = 2
OFFSET_STREAM = 3


def generator(stream, seed):
    return np.random.default_rng(None if seed is None else [stream, seed])


@dataclass
class Ratios:
    """Stage-2 capacitor ratios against Cf, and stage 1's Cs/Ci."""
    v1: float = 8.0
    y1: float = 4.0
    coarse: tuple = (0.5, 0.5, 0.5)
    fine: tuple = (1 / 16,) * 15
    cs_ci: float = 0.5


@dataclass
class Parameters:
    vref: float = VREF
    vref2: float = VREF
    pole: float = 1.0
    gain: float = 0.5
    dac: float = 0.0
    offset: float = 0.0
    x3: float = 0.0
    v3: float = 0.0
    noise_uv: float = 0.0
    q1_offsets: tuple = (0.0, 0.0)
    coarse_offsets: tuple = (0.0, 0.0, 0.0)
    fine_offsets: tuple = (0.0,) * 15
    ratios: Ratios = field(default_factory=Ratios)
    hold: float = 1.0
    fine: float = 1.0
    gain2: float = 1.0
    d3: float = 0.0
    offset2: float = 0.0


IDEAL = Parameters()


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def tone(level_dbfs, cycles, length, phase=0.0, extra=0):
    """A sine at level_dbfs of the 0.8 V full scale, coherent with a record
    of length samples, and extra samples beyond it."""
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    n = np.arange(length + extra)
    return amplitude * np.sin(2 * np.pi * cycles * n / length + phase)


# ------------------------------------------------------------------------------
# Modulator
# ------------------------------------------------------------------------------
def stage1_step(v1, x, y1, p):
    linear = (p.pole * v1 + p.gain * (x - p.vref * y1) + p.dac * y1
              + p.x3 * x ** 3 + p.offset)
    # V1[n+1] appears on both sides; two fixed-point steps, because v3 V1^2 is tiny
    after = linear
    for _ in range(2):
        after = linear + p.v3 * after ** 3
    return after


def quantize_q1(v1, p):
    low, high = (t + o for t, o in zip(Q1_THRESHOLDS, p.q1_offsets))
    return 1 if v1 > high else (-1 if v1 < low else 0)


def quantize_coarse(v1, y1, p):
    """Thresholds u_k on u = 4 V1 - 1.6 Y1 are taps (u_k + 1.6 Y1)/4 on V1."""
    return sum(v1 > (u + 1.6 * y1) / 4 + o
               for u, o in zip(COARSE_RESIDUE_THRESHOLDS, p.coarse_offsets))


def simulate(x, params=IDEAL, seed=None, warmup=64):
    """Step the modulator over x (volts, differential) after warmup samples of
    zero input; thermal noise is drawn from seed. Returns the codes and the
    internal signals, one entry per input sample."""
    p = params
    r = p.ratios
    x = np.asarray(x, float)
    stimulus = np.concatenate([np.zeros(warmup), x])
    if p.noise_uv > 0:
        # white over the Nyquist band, so the band holds noise_uv
        sigma = p.noise_uv * 1e-6 * np.sqrt(OSR)
        stimulus = stimulus + generator(NOISE_STREAM, seed).normal(0.0, sigma, len(stimulus))

    fine_levels = [t + o for t, o in zip(FINE_THRESHOLDS, p.fine_offsets)]
    fine_weights = [p.vref2 * ratio for ratio in r.fine]
    coarse_weights = [p.vref2 * ratio for ratio in r.coarse]

    # The loop below is the model's cost, so each decision's thresholds are
    # taken out of it. The fine DAC's value for each count of ones is summed
    # in the loop's own order, so every result is the same to the last bit.
    low, high = (t + o for t, o in zip(Q1_THRESHOLDS, p.q1_offsets))
    coarse_levels = {y1: [(u + 1.6 * y1) / 4 + o for u, o in zip(COARSE_RESIDUE_THRESHOLDS, p.coarse_offsets)]
                     for y1 in (-1, 0, 1)}
    fine_values = []
    for count in range(len(fine_levels) + 1):
        value = 0.0
        for k, weight in enumerate(fine_weights):
            if k < count:
                value += weight
            else:
                value -= weight
        fine_values.append(value)
    ordered = all(a < b for a, b in zip(fine_levels, fine_levels[1:]))

    y1_out, coarse_out, fine_out, v1_out, w_out, d_out = [], [], [], [], [], []
    v1, w, f_prev = 0.0, 0.0, 0.0
    for value in stimulus.tolist():
        y1 = 1 if v1 > high else (-1 if v1 < low else 0)
        coarse = sum(v1 > level for level in coarse_levels[y1])
        d = r.v1 * v1 - r.y1 * p.vref2 * y1
        for k, weight in enumerate(coarse_weights):
            d -= weight if k < coarse else -weight
        w = p.hold * w - p.fine * f_prev + p.gain2 * d + p.d3 * d ** 3 + p.offset2
        if ordered:
            fine = bisect_left(fine_levels, w)
            f_prev = fine_values[fine]
        else:
            fine, f_prev = 0, 0.0
            for level, weight in zip(fine_levels, fine_weights):
                if w > level:
                    fine += 1
                    f_prev += weight
                else:
                    f_prev -= weight
        y1_out.append(y1)
        coarse_out.append(coarse)
        fine_out.append(fine)
        v1_out.append(v1)
        w_out.append(w)
        d_out.append(d)
        v1 = stage1_step(v1, value, y1, p)

    y1_out, coarse_out, fine_out = (np.array(v, dtype=int) for v in (y1_out, coarse_out, fine_out))
    v1_out, w_out, d_out = (np.array(v, dtype=float) for v in (v1_out, w_out, d_out))
    keep = slice(warmup, None)
    return {"y1": y1_out[keep], "coarse": coarse_out[keep], "fine": fine_out[keep],
            "v1": v1_out[keep], "u": 4 * v1_out[keep] - 1.6 * y1_out[keep], "w": w_out[keep],
            "d": d_out[keep]}


def output(codes, alpha_hat=2.0, beta_hat=2.0):
    """The recombined output, aligned with the input: Y[n] holds X[n-1]."""
    return recombine(codes["y1"], codes["coarse"], codes["fine"], alpha_hat, beta_hat)


def step_rms_uv(x, y1, before, after, params=IDEAL):
    """RMS in uV of the one-step error of stage 1: each after against the
    model stepped once from its own before, input and Y1."""
    x, y1 = np.asarray(x, float), np.asarray(y1, int)
    before, after = np.asarray(before, float), np.asarray(after, float)
    if not len(x) == len(y1) == len(before) == len(after) > 0:
        raise ValueError("the stage-1 records are empty or differ in length")
    stepped = np.array([stage1_step(v, value, code, params) for v, value, code in zip(before, x, y1)])
    error = after - stepped
    if not np.all(np.isfinite(error)):
        raise ValueError("a stage-1 record holds NaN or infinite values")
    return 1e6 * float(np.sqrt(np.mean(error ** 2)))


def replay_stage1(x, y1, v1_start, params=IDEAL):
    """Stage 1 stepped on given input and Y1 codes from a given V1, so that
    a circuit's own decisions drive it; V1 entry n precedes X[n]."""
    x, y1 = np.asarray(x, float), np.asarray(y1, int)
    if len(x) != len(y1) or len(x) == 0:
        raise ValueError("the input and Y1 records are empty or differ in length")
    v1 = np.empty(len(x))
    v1[0] = v1_start
    for n in range(len(x) - 1):
        v1[n + 1] = stage1_step(v1[n], x[n], y1[n], params)
    return v1


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def inband_error(y, cycles):
    """Signal rms and the rms of what is left in 0 to fs/16, in volts."""
    y = np.asarray(y, float)
    fit, signal = sine_fit(y, cycles)
    noise = band_power(y - fit, len(y) // (2 * OSR))
    return np.sqrt(signal), np.sqrt(noise)


def sndr_db(params=IDEAL, level_dbfs=-3.0, length=8192, cycles=149, seed=1, phase=0.0):
    """SNDR in band of a coherent tone: the record is taken from the output
    after the tone's first sample, so the recombination's dropped first value
    and its one-sample delay are outside it."""
    x = tone(level_dbfs, cycles, length, phase, extra=1)
    codes = simulate(x, params, seed)
    y = output(codes)[:length]
    signal, noise = inband_error(y, cycles)
    return 20 * np.log10(signal / noise)


# ------------------------------------------------------------------------------
# Mismatch of the drawn units
# ------------------------------------------------------------------------------
def unit_sigma(side_um, edge_um=0.15):
    """Relative sigma of one MIM unit, drawn side plus the kit's edge term."""
    return MIM_MISMATCH / (side_um + edge_um)


def drawn_ratios(seed, sigma_stage2, sigma_stage1, nominal=None):
    """Ratios of units drawn one by one on both sides, averaged over the two
    sides as the differential charge sees them."""
    rng = generator(UNIT_STREAM, seed)
    nominal = nominal or Ratios()

    def units(count, sigma):
        return 1 + sigma * rng.standard_normal((2, count))

    cf = units(UNITS_CF, sigma_stage2).sum(axis=1)
    y1 = units(UNITS_Y1, sigma_stage2).sum(axis=1)
    coarse = [units(UNITS_COARSE_BIT, sigma_stage2).sum(axis=1) for _ in range(3)]
    zero = units(UNITS_ZERO, sigma_stage2).sum(axis=1)
    fine = [units(UNITS_FINE_BIT, sigma_stage2).sum(axis=1) for _ in range(15)]
    cs = units(UNITS_CS, sigma_stage1).sum(axis=1)
    ci = units(UNITS_CI, sigma_stage1).sum(axis=1)

    def ratio(top, bottom, ideal_units, ideal_ratio):
        return float(np.mean(top / bottom)) * ideal_ratio / (ideal_units / UNITS_CF)

    c1 = y1 + sum(coarse) + zero
    return Ratios(
        v1=ratio(c1, cf, UNITS_Y1 + 3 * UNITS_COARSE_BIT + UNITS_ZERO, nominal.v1),
        y1=ratio(y1, cf, UNITS_Y1, nominal.y1),
        coarse=tuple(ratio(c, cf, UNITS_COARSE_BIT, r) for c, r in zip(coarse, nominal.coarse)),
        fine=tuple(ratio(c, cf, UNITS_FINE_BIT, r) for c, r in zip(fine, nominal.fine)),
        cs_ci=float(np.mean(cs / ci)) * nominal.cs_ci / (UNITS_CS / UNITS_CI),
    )


def comparator_offsets(seed, sigma=0.015):
    rng = generator(OFFSET_STREAM, seed)
    return (tuple(sigma * rng.standard_normal(2)),
            tuple(sigma * rng.standard_normal(3)),
            tuple(sigma * rng.standard_normal(15)))


def with_offsets(params, seed, sigma=0.015):
    q1, coarse, fine = comparator_offsets(seed, sigma)
    return replace(params, q1_offsets=q1, coarse_offsets=coarse, fine_offsets=fine)


def fine_code(w, params=IDEAL):
    w = np.asarray(w, float)[..., None]
    levels = np.add(FINE_THRESHOLDS, params.fine_offsets)
    return np.sum(w > levels, axis=-1)


def codes_moved(codes, params):
    """Fine codes that the transfer's own error moves: each W against the W
    that an exact transfer from the same previous W and fine step would
    give. Returns the share in % and the largest move in codes."""
    w, d, fine = codes["w"], codes["d"], codes["fine"]
    f_prev = params.vref2 * np.array([sum(r * (1 if j < k else -1) for j, r in enumerate(params.ratios.fine))
                                     for k in fine[:-1]])
    exact = w[:-1] - f_prev + d[1:]
    moved = fine[1:] - fine_code(exact, params)
    return 100 * np.mean(moved != 0), int(np.max(np.abs(moved)))


# ------------------------------------------------------------------------------
# Agreement with the transistors
# ------------------------------------------------------------------------------
RESIDUE_FULL_SCALE = 1.6


def agreement_pct(u_circuit, u_model):
    """RMS difference of two records of u = 4 V1 - 1.6 Y1, in % of 1.6 V."""
    u_circuit, u_model = np.asarray(u_circuit, float), np.asarray(u_model, float)
    if u_circuit.shape != u_model.shape or u_circuit.ndim != 1 or len(u_circuit) == 0:
        raise ValueError("the residue records are empty or differ in shape")
    if not (np.all(np.isfinite(u_circuit)) and np.all(np.isfinite(u_model))):
        raise ValueError("a residue record holds NaN or infinite values")
    return 100 * np.sqrt(np.mean((u_circuit - u_model) ** 2)) / RESIDUE_FULL_SCALE


# ------------------------------------------------------------------------------
# Parameters of a corner from its block runs
# ------------------------------------------------------------------------------
STAGE1_UNIT_UM = 6.92
STAGE2_UNIT_UM = 1.62


def stage1_parameters(stage1):
    """The ideal modulator with stage 1 as a block run fits it, on the
    reference that the fit was made against."""
    return replace(IDEAL, vref=stage1["vref"], pole=stage1["pole"], gain=stage1["gain"], dac=stage1.get("dac", 0.0),
                   x3=stage1["x3"], v3=stage1["v3"], offset=stage1.get("offset", 0.0))


def counted_ratios(capacitors):
    """Stage-2 ratios from the units counted in the netlists."""
    c1, cf = capacitors["c1_units"], capacitors["cf_units"]
    return Ratios(v1=(c1["y1"] + c1["coarse"] + c1["zero"]) / cf, y1=c1["y1"] / cf,
                  coarse=(c1["coarse"] / 3 / cf,) * 3,
                  fine=(capacitors["dac_units"] / 15 / cf,) * 15)


def from_blocks(blocks, seed, offset_sigma=0.015):
    """Parameters from a corner's block runs, with unit ratios and comparator
    offsets drawn from seed. The stage-1 gain of the block run already holds
    the extracted Cs/Ci, so only the drawn spread of that ratio is added. The
    stage-2 fit is taken against the counted ratios, and its gains are
    OTA2's own share."""
    stage1, stage2 = blocks["stage1"], blocks["stage2"]
    ratios = drawn_ratios(seed, unit_sigma(STAGE2_UNIT_UM), unit_sigma(STAGE1_UNIT_UM),
                          counted_ratios(blocks["capacitors"]))
    params = replace(
        stage1_parameters(stage1), gain=stage1["gain"] * ratios.cs_ci / 0.5,
        vref2=stage2["vref"],
        noise_uv=blocks["noise_uv"], ratios=ratios, hold=stage2["hold"],
        fine=stage2.get("fine", stage2["hold"]), gain2=stage2["gain"], d3=stage2["d3"],
        offset2=stage2.get("offset", 0.0))
    return with_offsets(params, seed, offset_sigma)


# ------------------------------------------------------------------------------
# Error budget
# ------------------------------------------------------------------------------
def inband_uv(params, level_dbfs=-3.0, length=32768, cycles=593, seed=1):
    x = tone(level_dbfs, cycles, length, extra=1)
    y = output(simulate(x, params, seed))[:length]
    return 1e6 * inband_error(y, cycles)[1]


def budget_sources(params):
    """Each line of the budget as the parameters that carry it alone. Stage
    1's pole and output cubic stay in one line, because the block fit
    entangles them and neither alone is a curve the block run showed."""
    p, ideal = params, IDEAL
    return {
        "offsets": replace(ideal, q1_offsets=p.q1_offsets, coarse_offsets=p.coarse_offsets,
                           fine_offsets=p.fine_offsets),
        "thermal": replace(ideal, noise_uv=p.noise_uv),
        "leak": replace(ideal, vref=p.vref, vref2=p.vref2, gain=p.gain, dac=p.dac,
                        offset=p.offset, ratios=p.ratios),
        "curve": replace(ideal, pole=p.pole, v3=p.v3),
        "short": replace(ideal, hold=p.hold, fine=p.fine, gain2=p.gain2, d3=p.d3,
                         offset2=p.offset2),
        "distortion": replace(ideal, x3=p.x3),
    }


# A tiny dither in every run of the budget makes each run's quantization error
# a fresh draw, so that means over draws converge
DITHER_UV = 0.5


def error_budget(draws, level_dbfs=-3.0, length=32768, cycles=593):
    """In-band error in uVrms over draws, a list of (parameters, seed): the
    quantization of the ideal model, each source alone as the mean rise of
    the in-band power above the ideal model of the same seed, all sources
    together, and for each line its resolution (NAME_resolution), two
    standard errors of that mean from the spread of its own draws."""
    def power(p, seed):
        dithered = replace(p, noise_uv=max(p.noise_uv, DITHER_UV))
        return inband_uv(dithered, level_dbfs, length, cycles, seed) ** 2

    if len(draws) < 2:
        raise ValueError("the budget needs two draws or more for its resolution")
    reference = [power(IDEAL, seed) for _, seed in draws]
    lines = {"quantization": np.sqrt(np.mean(reference))}
    rises = {}
    for (params, seed), ideal in zip(draws, reference):
        for name, alone in budget_sources(params).items():
            rises.setdefault(name, []).append(power(alone, seed) - ideal)

    # a rise within its own scatter can come out negative, and keeps its sign
    for name, values in rises.items():
        rise = np.mean(values)
        lines[name] = np.sign(rise) * np.sqrt(abs(rise))
        lines[f"{name}_resolution"] = np.sqrt(2 * np.std(values, ddof=1) / np.sqrt(len(values)))
    lines["total"] = np.sqrt(np.mean([power(p, seed) for p, seed in draws]))
    return lines
