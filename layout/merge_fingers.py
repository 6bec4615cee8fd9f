# ==============================================================================
# merge_fingers.py   joins the parallel fingers of an extracted netlist
# ==============================================================================
# Magic extracts every drawn finger as a device of its own (OTA1's tail alone
# is 160), and each costs a model evaluation at every Newton iteration of the
# modulator's long runs. Fingers that share nets, width and length become one
# instance with m. Their drain and source areas are averaged, after each
# finger is turned to the same drain side, so the totals stay as extracted.
# The kit's models scale a device's mismatch by the square root of w*l*mult
# and never read m, so mult repeats the finger count. Parasitic capacitors and
# nets are kept. Fingers join only within their own subcircuit, and a
# parameter other than those below stops the merge rather than being lost.
#
#   python3 layout/merge_fingers.py IN.spice OUT.spice
# ==============================================================================
import sys
from collections import OrderedDict

MOS_AREAS = ("ad", "as", "pd", "ps")
HANDLED = {"fet": {"w", "l", *MOS_AREAS}, "cap_mim": {"w", "l"}}


class NetlistError(Exception):
    pass


def parse_params(words, line_no):
    params = OrderedDict()
    for word in words:
        if "=" not in word:
            raise NetlistError(f"line {line_no}: parameter without '=': {word}")
        key, value = word.split("=", 1)
        try:
            params[key.lower()] = float(value)
        except ValueError as exc:
            raise NetlistError(f"line {line_no}: {word} is not a number") from exc
    return params


def fmt(value):
    return f"{value:.6g}"


def merge(lines):
    """Return the netlist lines with parallel fingers joined."""
    out = []
    groups = OrderedDict()     # key -> [first position, count, summed areas]
    in_subckt = False
    subckt = 0
    for line_no, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        words = line.split()
        if not words:
            out.append(line)
            continue
        if words[0].startswith("+"):
            raise NetlistError(f"line {line_no}: continuation lines are not read")
        head = words[0].lower()
        if head == ".subckt":
            if in_subckt:
                raise NetlistError(f"line {line_no}: .subckt inside a subcircuit")
            in_subckt = True
            subckt += 1
        elif head == ".ends":
            if not in_subckt:
                raise NetlistError(f"line {line_no}: .ends without .subckt")
            in_subckt = False
        if head[0] != "x":
            out.append(line)
            continue
        model_at = next((i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__")), None)
        if model_at is None:
            raise NetlistError(f"line {line_no}: instance of no kit device: {line}")
        model = words[model_at]
        nets = words[1:model_at]
        params = parse_params(words[model_at + 1:], line_no)
        if "m" in params or "mult" in params:
            raise NetlistError(f"line {line_no}: instance already multiplied")
        kind = next((kind for kind in HANDLED if kind in model), None)
        if kind is None:
            raise NetlistError(f"line {line_no}: device {model} is not merged")
        unknown = sorted(set(params) - HANDLED[kind])
        if unknown:
            raise NetlistError(f"line {line_no}: parameter {', '.join(unknown)} is not handled")
        missing = sorted({"w", "l"} - set(params))
        if missing:
            raise NetlistError(f"line {line_no}: no {', '.join(missing)}")
        where = subckt if in_subckt else 0
        if "fet" in model:
            if len(nets) != 4:
                raise NetlistError(f"line {line_no}: a MOSFET needs 4 nets")
            drain, gate, source, body = nets
            if drain > source:
                drain, source = source, drain
                for a, b in (("ad", "as"), ("pd", "ps")):
                    params[a], params[b] = params.get(b, 0.0), params.get(a, 0.0)
            key = (where, model, drain, gate, source, body, params["w"], params["l"])
        elif "cap_mim" in model:
            if len(nets) != 2:
                raise NetlistError(f"line {line_no}: a MIM capacitor needs 2 nets")
            key = (where, model, nets[0], nets[1], params["w"], params["l"])
        if key in groups:
            group = groups[key]
            group[1] += 1
            for area in MOS_AREAS:
                group[2][area] += params.get(area, 0.0)
        else:
            groups[key] = [len(out), 1, {a: params.get(a, 0.0) for a in MOS_AREAS}]
            out.append(key)
    if in_subckt:
        raise NetlistError("the netlist ends inside a subcircuit")
    merged = []
    count = 0
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        _, fingers, areas = groups[item]
        model = item[1]
        count += 1
        if "fet" in model:
            _, _, drain, gate, source, body, w, l = item
            area_text = " ".join(f"{a}={fmt(areas[a] / fingers)}" for a in MOS_AREAS)
            merged.append(f"XF{count} {drain} {gate} {source} {body} {model} "
                          f"{area_text} w={fmt(w)} l={fmt(l)} m={fingers} mult={fingers}")
        else:
            _, _, top, bottom, w, l = item
            merged.append(f"XF{count} {top} {bottom} {model} w={fmt(w)} l={fmt(l)} "
                          f"m={fingers} mult={fingers}")
    return merged


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py IN.spice OUT.spice")
    with open(argv[1]) as f:
        lines = f.readlines()
    try:
        merged = merge(lines)
    except NetlistError as exc:
        sys.exit(f"merge_fingers: {argv[1]}: {exc}")
    with open(argv[2], "w") as f:
        f.write("* generated by layout/merge_fingers.py from " + argv[1] + "\n")
        f.write("\n".join(merged) + "\n")
    fingers = sum(1 for l in lines if l[:1].lower() == "x")
    instances = sum(1 for l in merged if l.startswith("XF"))
    print(f"merge_fingers: {fingers} extracted devices joined into {instances} instances")


if __name__ == "__main__":
    main(sys.argv)
