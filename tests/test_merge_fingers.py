# ==============================================================================
# test_merge_fingers.py   joining parallel fingers of an extraction
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
from merge_fingers import NetlistError, merge  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def instances(lines):
    return [line.split() for line in lines if line.startswith("XF")]


def params(words):
    return dict((w.split("=")[0], float(w.split("=")[1])) for w in words if "=" in w)


def wrap(*body):
    return [".subckt cell a b c vss"] + list(body) + ["Cw0 a vss 1e-15", ".ends cell"]


# ------------------------------------------------------------------------------
# Joining
# ------------------------------------------------------------------------------
def joined(*fingers):
    """The one instance that the fingers become, with its summed areas."""
    merged = merge(wrap(*fingers))
    (inst,) = instances(merged)
    values = params(inst)
    totals = {area: values[area] * values["m"] for area in ("ad", "as", "pd", "ps")}
    return merged, inst, values, totals


def test_two_fingers_become_one_instance_with_their_areas():
    merged, _, values, totals = joined(
        f"X0 a b c vss {NFET} ad=1 pd=4 as=2 ps=6 w=4 l=2",
        f"X1 a b c vss {NFET} ad=3 pd=8 as=2 ps=6 w=4 l=2")
    assert values["m"] == 2
    assert values["mult"] == 2
    assert totals == pytest.approx({"ad": 4, "as": 4, "pd": 12, "ps": 12})
    assert "Cw0 a vss 1e-15" in merged


def test_finger_with_drain_and_source_swapped_keeps_its_areas_on_its_nets():
    _, inst, _, totals = joined(
        f"X0 a b c vss {NFET} ad=1 pd=4 as=5 ps=9 w=4 l=2",
        f"X1 c b a vss {NFET} ad=7 pd=11 as=3 ps=6 w=4 l=2")
    assert inst[1:5] == ["a", "b", "c", "vss"]
    # net a: 1 + 3, net c: 5 + 7
    assert totals == pytest.approx({"ad": 4, "as": 12, "pd": 10, "ps": 20})


def test_fingers_on_other_gates_or_lengths_stay_apart():
    merged = merge(wrap(
        f"X0 a b c vss {NFET} w=4 l=2",
        f"X1 a c c vss {NFET} w=4 l=2",
        f"X2 a b c vss {NFET} w=4 l=1",
        f"X3 a b c vss {NFET} w=2 l=2"))
    assert len(instances(merged)) == 4
    assert all(params(inst)["m"] == 1 for inst in instances(merged))


def test_mim_units_join_by_plate():
    merged = merge(wrap(
        f"X0 a b {MIM} w=6.92 l=6.92",
        f"X1 a b {MIM} w=6.92 l=6.92",
        f"X2 a b {MIM} w=6.92 l=6.92",
        f"X3 b a {MIM} w=6.92 l=6.92"))
    units = sorted((inst[1], inst[2], params(inst)["m"], params(inst)["mult"])
                   for inst in instances(merged))
    assert units == [("a", "b", 3, 3), ("b", "a", 1, 1)]


# ------------------------------------------------------------------------------
# Refused input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("line", [
    f"X0 a b c vss {NFET} w=4 l=two",
    f"X0 a b c vss {NFET} w=4 l",
    f"X0 a b c {NFET} w=4 l=2",
    "X0 a b c vss some_model w=4 l=2",
    f"X0 a b c vss {NFET} w=4 l=2 m=2",
    "+ w=4",
])
def test_garbled_lines_fail(line):
    with pytest.raises(NetlistError):
        merge(wrap(line))


def test_unterminated_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge([".subckt cell a", f"X0 a a a a {NFET} w=1 l=1"])


# ------------------------------------------------------------------------------
# Subcircuits and parameters
# ------------------------------------------------------------------------------
def test_fingers_join_only_within_their_subcircuit():
    merged = merge([
        ".subckt first x g y vss", f"X0 x g y vss {NFET} w=4 l=2", ".ends first",
        ".subckt second x g y vss", f"X0 x g y vss {NFET} w=4 l=2", ".ends second"])
    assert [params(inst)["m"] for inst in instances(merged)] == [1, 1]
    assert merged.index(".ends first") > merged.index(next(line for line in merged if line.startswith("XF")))
    second = merged[merged.index(".subckt second x g y vss") + 1]
    assert second.startswith("XF") and "m=1" in second


@pytest.mark.parametrize("extra", ["nf=2", "sa=0.5", "delvto=0.01"])
def test_unhandled_parameter_fails(extra):
    with pytest.raises(NetlistError, match="not handled"):
        merge(wrap(f"X0 a b c vss {NFET} w=4 l=2", f"X1 a b c vss {NFET} w=4 l=2 {extra}"))


def test_mim_with_a_fet_parameter_fails():
    with pytest.raises(NetlistError, match="not handled"):
        merge(wrap(f"X0 a b {MIM} w=6.92 l=6.92 ad=1"))


def test_nested_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge([".subckt outer a", ".subckt inner a", ".ends inner", ".ends outer"])
