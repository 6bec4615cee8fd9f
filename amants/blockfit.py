# ==============================================================================
# blockfit.py   least-squares fits of the block transfers
# ==============================================================================
"""Coefficients of the two integrators' difference equations, fitted to
transfers read from transistor runs. Both fits carry a constant term, which
holds the charge injection and the OTA offset of each transfer."""

import re

import numpy as np

Y1_CODES = (-1, 0, 1)
FINE_CODES = 16
RANK_LIMIT = 1e-9


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Common least squares
# ------------------------------------------------------------------------------
def least_squares(columns, target):
    """Fit target to the named columns. Returns ({name: coefficient}, rms,
    {name: standard error})."""
    names = list(columns)
    matrix = np.column_stack([np.asarray(columns[name], float) for name in names])
    target = np.asarray(target, float)
    rows, count = matrix.shape
    if rows < count + 3:
        raise FitError(f"{rows} samples for {count} coefficients, {count + 3} needed")
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(target))):
        raise FitError("the samples hold NaN or infinite values")

    # columns scaled to unit length, so the rank test does not depend on units
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0):
        empty = [name for name, norm in zip(names, norms) if norm == 0]
        raise FitError(f"the samples do not exercise {', '.join(empty)}")
    scaled = matrix / norms
    singular = np.linalg.svd(scaled, compute_uv=False)
    if singular[-1] < RANK_LIMIT * singular[0]:
        raise FitError("the samples cannot separate the coefficients")

    weights, *_ = np.linalg.lstsq(scaled, target, rcond=None)
    coefficients = weights / norms
    residual = target - matrix @ coefficients
    rms = float(np.sqrt(np.mean(residual ** 2)))

    # standard errors from the residual, with the fitted coefficients' share removed
    spread = np.sqrt(np.sum(residual ** 2) / (rows - count))
    errors = spread * np.sqrt(np.diag(np.linalg.inv(scaled.T @ scaled))) / norms
    return ({name: float(value) for name, value in zip(names, coefficients)}, rms,
            {name: float(value) for name, value in zip(names, errors)})


def _table(samples, width, what):
    table = np.asarray(samples, float)
    if table.ndim != 2 or table.shape[1] != width:
        raise FitError(f"{what} samples must be rows of {width} values")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{what} samples hold NaN or infinite values")
    return table


def _both_signs(values, name):
    if not (np.any(values > 0) and np.any(values < 0)):
        raise FitError(f"{name} must take both signs")


# ------------------------------------------------------------------------------
# Stage 1
# ------------------------------------------------------------------------------
def fit_stage1(samples, vref):
    """Rows [x, y1, v1_before, v1_after] or [x, y1, v1_before, v1_after,
    slope]; fits
    v1_after = pole*v1_before + gain*(x - vref*y1) + dac*y1 + x3*x^3
               + v3*v1_after^3 + offset - gain*delay*slope.
    The dac term is the DAC's own error, in volts of V1 for each unit of Y1,
    which the drawn integrator's transfers show beside the input's gain. x is
    the input read at the bench's read instant and slope its rate there in
    V/s, so delay is how long before that instant Cs holds the input."""
    table = np.asarray(samples, float)
    width = table.shape[1] if table.ndim == 2 else 0
    table = _table(samples, 5 if width == 5 else 4, "stage-1")
    x, y1, before, after = table.T[:4]
    if not np.all(np.isin(y1, Y1_CODES)):
        raise FitError("Y1 must be -1, 0 or +1")
    if not vref > 0:
        raise FitError("VREF must be positive")
    _both_signs(x, "X")
    _both_signs(y1, "Y1")
    _both_signs(after, "V1")

    columns = {
        "pole": before,
        "gain": x - vref * y1,
        "dac": y1,
        "x3": x ** 3,
        "v3": after ** 3,
        "offset": np.ones_like(x),
    }
    if width == 5:
        slope = table[:, 4]
        _both_signs(slope, "the input slope")
        columns["lag"] = slope
    coefficients, rms, errors = least_squares(columns, after)
    fit = {**coefficients, "fit_rms_uv": 1e6 * rms, "sigma": errors}
    lag = fit.pop("lag", 0.0)
    fit["delay_s"] = -lag / fit["gain"]
    if "lag" in errors:
        errors["delay_s"] = errors.pop("lag") / abs(fit["gain"])
    return fit


# ------------------------------------------------------------------------------
# Stage 2
# ------------------------------------------------------------------------------
def _codes(values, low, high, name):
    values = np.asarray(values)
    if not (np.all(values == np.round(values)) and np.all((values >= low) & (values <= high))):
        raise FitError(f"{name} codes must be whole numbers from {low} to {high}")
    return values


# drawn stage-2 ratios against Cf: C1 on V1, C1's Y1 part, one coarse segment
# and one fine DAC unit
IDEAL_RATIOS = {"v1": 8.0, "y1": 4.0, "coarse": 0.5, "fine": 1 / 16}


def drawn_ratios(capacitors):
    """Stage-2 ratios from the units counted in the netlist, averaged over
    the two sides."""
    c1, cf = capacitors["c1_units"], capacitors["cf_units"]
    if cf <= 0 or capacitors["dac_units"] <= 0:
        raise FitError("Cf and the fine DAC must hold units")
    return {"v1": (c1["y1"] + c1["coarse"] + c1["zero"]) / cf, "y1": c1["y1"] / cf,
            "coarse": c1["coarse"] / 3 / cf, "fine": capacitors["dac_units"] / (FINE_CODES - 1) / cf}


def stage2_change(v1, y1, coarse, vref, ratios=IDEAL_RATIOS):
    """Change of W in one transfer by the drawn ratios; with the ideal ones
    8*V1 - VREF*(4*Y1 + (2C - 3)/2)."""
    y1 = _codes(y1, -1, 1, "Y1")
    coarse = _codes(coarse, 0, 3, "coarse")
    return (ratios["v1"] * np.asarray(v1, float)
            - vref * (ratios["y1"] * y1 + ratios["coarse"] * (2 * coarse - 3)))


def fine_level(code, vref, ratios=IDEAL_RATIOS):
    """Fine DAC step returned in P1D; with the ideal ratio VREF*(2F - 15)/16."""
    code = _codes(code, 0, FINE_CODES - 1, "fine")
    return vref * ratios["fine"] * (2 * code - (FINE_CODES - 1))


def fit_stage2(samples):
    """Rows [d, w_prev, f_prev, w_end]; fits
    w_end = hold*w_prev - fine*f_prev + gain*d + d3*d^3 + offset.
    The fine DAC's step gets a weight of its own, because the residue
    integrator returns it a few tenths of a percent short of the hold."""
    table = _table(samples, 4, "stage-2")
    change, previous, fine, end = table.T
    _both_signs(change, "D")
    _both_signs(fine, "the fine step")

    columns = {
        "hold": previous,
        "fine": -fine,
        "gain": change,
        "d3": change ** 3,
        "offset": np.ones_like(change),
    }
    coefficients, rms, errors = least_squares(columns, end)
    return {**coefficients, "fit_rms_uv": 1e6 * rms, "sigma": errors}


# ------------------------------------------------------------------------------
# Capacitor units
# ------------------------------------------------------------------------------
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
Y1_DRIVES = {"yp", "ypb", "yz", "yzb", "yn", "ynb"}
SIDES = {"fbp": "p", "fbn": "n"}


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subcircuits(text):
    """{name: (ports, [(words, params), ...])} for every .subckt, in lower case."""
    cells, current = {}, None
    for line in _logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            current = (words[2:] if len(words) > 2 else [], [])
            ports = [word for word in current[0] if "=" not in word]
            current = (ports, [])
            cells[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] in "xm":
            positional = [word for word in words if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            current[1].append((positional, params))
    return cells


def _number(text):
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text)
    if not match:
        raise ValueError(f"cannot read '{text}' as a number")
    scale = {"": 1, "u": 1, "um": 1}.get(match.group(2))
    if scale is None:
        raise ValueError(f"unexpected unit in '{text}'")
    return float(match.group(1)) * scale


def flatten(cells, top):
    """MIM capacitors (a, b, w, l, units) and MOSFETs (drain, gate, source) of
    top, with inner nets named by their instance path."""
    if top not in cells:
        raise ValueError(f"no subcircuit {top}")
    capacitors, transistors = [], []

    def walk(name, nets, path, depth):
        if depth > 20:
            raise ValueError("subcircuits nest too deep")
        ports, devices = cells[name]
        for words, params in devices:
            if words[0][0] == "m":
                drain, gate, source = (local(net, nets, path) for net in words[1:4])
                transistors.append((drain, gate, source))
                continue
            model, pins = words[-1], words[1:-1]
            mapped = [local(net, nets, path) for net in pins]
            if model in cells:
                inner = dict(zip(cells[model][0], mapped))
                if len(cells[model][0]) != len(pins):
                    raise ValueError(f"{words[0]} has {len(pins)} pins, {model} has {len(cells[model][0])}")
                walk(model, inner, f"{path}{words[0]}.", depth + 1)
            elif model == MIM_MODEL:
                if len(pins) != 2:
                    raise ValueError(f"{words[0]}: a MIM capacitor has two pins")
                count = params.get("m", params.get("mult", "1"))
                if "mult" in params and _number(params["mult"]) != _number(count):
                    raise ValueError(f"{words[0]}: m and mult differ")
                capacitors.append((mapped[0], mapped[1], _number(params["w"]),
                                   _number(params["l"]), _number(count)))
            elif "fet" in model:
                transistors.append(tuple(mapped[:3]))

    def local(net, nets, path):
        return nets.get(net, f"{path}{net}" if net not in ("0", "gnd") else "0")

    ports = cells[top][0]
    walk(top, {port: port for port in ports}, "", 0)
    return capacitors, transistors


def _feedback(capacitors):
    """Feedback capacitors and summing node of each side."""
    feedback, summing = {"p": [], "n": []}, {}
    for capacitor in capacitors:
        a, b = capacitor[:2]
        for plate, other in ((a, b), (b, a)):
            if plate in SIDES and other != plate:
                side = SIDES[plate]
                feedback[side].append(capacitor)
                if summing.setdefault(side, other) != other:
                    raise ValueError(f"the {side} feedback capacitors meet more than one summing node")
    if not feedback["p"] or not feedback["n"]:
        raise ValueError("no MIM capacitor on FBP and FBN")
    return feedback, summing


def _tops(transistors, summing, phase):
    """Nets that a switch gated by phase joins to each side's summing node."""
    tops = {}
    for drain, gate, source in transistors:
        if gate != phase:
            continue
        for side, node in summing.items():
            if drain == node and source != node:
                tops[source] = side
            elif source == node and drain != node:
                tops[drain] = side
    return tops


def _on_tops(capacitors, tops):
    """Capacitors with one plate on a top net, by side, with their other plate."""
    found = {"p": [], "n": []}
    for capacitor in capacitors:
        a, b = capacitor[:2]
        if a == b:
            continue
        for plate, other in ((a, b), (b, a)):
            if plate in tops and other not in tops:
                found[tops[plate]].append((capacitor, other))
    return found


def _units(group):
    return sum(capacitor[4] for capacitor in group)


def _area(group):
    return sum(capacitor[2] * capacitor[3] * capacitor[4] for capacitor in group)


def _unit_area(groups, stage):
    sizes = {(capacitor[2], capacitor[3]) for group in groups for capacitor in group}
    if len(sizes) != 1:
        raise ValueError(f"{stage} ratio capacitors use {len(sizes)} unit sizes")
    width, length = sizes.pop()
    return width * length


def count_units(integrator_text, residue_text, integrator="integrator", residue="residue"):
    """MIM units of both integrators, found by their switches, per side."""
    capacitors, transistors = flatten(parse_subcircuits(integrator_text), integrator)
    if not capacitors:
        raise ValueError(f"no {MIM_MODEL} in {integrator}")
    ci, summing = _feedback(capacitors)
    cs = {side: [capacitor for capacitor, _ in group]
          for side, group in _on_tops(capacitors, _tops(transistors, summing, "p2e")).items()}

    capacitors2, transistors2 = flatten(parse_subcircuits(residue_text), residue)
    if not capacitors2:
        raise ValueError(f"no {MIM_MODEL} in {residue}")
    cf, summing2 = _feedback(capacitors2)
    c1_tops = _on_tops(capacitors2, _tops(transistors2, summing2, "p2e"))
    dac = {side: [capacitor for capacitor, _ in group]
           for side, group in _on_tops(capacitors2, _tops(transistors2, summing2, "p1e")).items()}

    # each C1 part by the drives of its bottom-plate switches
    gates = {}
    for drain, gate, source in transistors2:
        gates.setdefault(drain, set()).add(gate)
        gates.setdefault(source, set()).add(gate)
    c1 = {side: {"y1": [], "coarse": [], "zero": []} for side in ("p", "n")}
    for side, group in c1_tops.items():
        for capacitor, bottom in group:
            drives = gates.get(bottom, set())
            if drives & Y1_DRIVES:
                c1[side]["y1"].append(capacitor)
            elif any(re.fullmatch(r"c[ud]b?\d+", gate) for gate in drives):
                c1[side]["coarse"].append(capacitor)
            else:
                c1[side]["zero"].append(capacitor)

    for name, groups in (("Cs", cs), ("C1", {side: sum(c1[side].values(), []) for side in c1}),
                         ("fine DAC", dac)):
        if not groups["p"] or not groups["n"]:
            raise ValueError(f"no {name} capacitor found on both sides")

    sides = {}
    for side in ("p", "n"):
        whole_c1 = sum(c1[side].values(), [])
        sides[side] = {
            "cs_units": _units(cs[side]),
            "ci_units": _units(ci[side]),
            "c1_units": {part: _units(group) for part, group in c1[side].items()},
            "cf_units": _units(cf[side]),
            "dac_units": _units(dac[side]),
            "cs_ci": _area(cs[side]) / _area(ci[side]),
            "c1_cf": _area(whole_c1) / _area(cf[side]),
        }
    stage1_groups = list(cs.values()) + list(ci.values())
    stage2_groups = [group for side in ("p", "n") for group in c1[side].values() if group]
    stage2_groups += list(cf.values()) + list(dac.values())

    def mean(key):
        return 0.5 * (sides["p"][key] + sides["n"][key])

    return {
        "cs_units": mean("cs_units"),
        "ci_units": mean("ci_units"),
        "c1_units": {part: 0.5 * (sides["p"]["c1_units"][part] + sides["n"]["c1_units"][part])
                     for part in ("y1", "coarse", "zero")},
        "cf_units": mean("cf_units"),
        "dac_units": mean("dac_units"),
        "cs_ci": mean("cs_ci"),
        "c1_cf": mean("c1_cf"),
        "unit_area_um2": {"stage1": _unit_area(stage1_groups, "stage-1"),
                          "stage2": _unit_area(stage2_groups, "stage-2")},
        "sides": sides,
    }
