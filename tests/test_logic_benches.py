# ==============================================================================
# test_logic_benches.py   report readers of the logic bench and flow
# ==============================================================================
import pytest

from loading import load

logic_bench = load("benches/logic_bench.py", "logic_bench")
logic_flow = load("benches/logic_flow.py", "logic_flow")


# ------------------------------------------------------------------------------
# Testbench summary
# ------------------------------------------------------------------------------
def test_summary_is_read():
    text = ("mismatch at cycle 3\ncase a.txt: cycles 514, failures 12, decimate failures 7, "
            "unknown outputs 3\n$finish\n")
    assert logic_bench.parse_summary(text) == (514, 12, 7, 3)


@pytest.mark.parametrize("text", [
    "",
    "case a.txt: cycles 514, failures twelve, decimate failures 0, unknown outputs 3\n",
    "case a.txt: cycles 514, failures 1, unknown outputs 3\n",
    "case a.txt: cycles 5, failures 0, decimate failures 0, unknown outputs 0\n"
    "case b.txt: cycles 5, failures 0, decimate failures 0, unknown outputs 0\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_summary(text)


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------
def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def drc_report(count):
    return "".join(f"violation type: Short\n\tsrcs: net{index} net{index + 1}\n" for index in range(count))


def test_last_iteration_counts():
    assert logic_flow.route_violations(route_log(54, 1, 0), drc_report(0)) == 0
    assert logic_flow.route_violations(route_log(0, 3), drc_report(3)) == 3


def test_log_and_report_must_agree():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(route_log(2), drc_report(0))


def test_route_log_without_a_count_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def test_slacks_in_either_order():
    assert logic_flow.slacks("corner setup slack 1.950\ncorner hold slack -0.125\n") == (1.95, -0.125)
    assert logic_flow.slacks("corner hold slack 0.788\ncorner setup slack -2.500\n") == (-2.5, 0.788)


@pytest.mark.parametrize("text", [
    "corner setup slack 1.950\n",
    "corner setup slack 1.950\ncorner hold slack nan\n",
    "corner setup slack 1e+30\ncorner hold slack 0.100\n",
    "corner setup slack 100000000000000000000.000\ncorner hold slack 0.100\n",
    "corner setup slack 1.0\ncorner hold slack 0.1\ncorner hold slack 0.2\n",
])
def test_missing_garbled_or_untimed_slack_fails(text):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.slacks(text)


# ------------------------------------------------------------------------------
# Area and power
# ------------------------------------------------------------------------------
def power_report(slow, fast, order=("slow", "fast")):
    totals = {"slow": slow, "fast": fast}
    text = "finish report_power\n" + "-" * 40 + "\n"
    for corner in order:
        text += (f"Corner: {corner}\nGroup  Internal  Switching  Leakage  Total\n"
                 f"Sequential  1.0e-05  2.0e-06  1.0e-07  1.2e-05  10.0%\n"
                 f"Total                  2.71e-03   3.42e-03   3.42e-05   {totals[corner]}  100.0%\n"
                 "                          44.0%      55.5%       0.6%\n")
    return text + "=" * 74 + "\nfinish report_design_area\n"


def test_power_per_corner_in_either_order():
    assert logic_flow.power(power_report("6.16e-03", "9.10e-03")) == {"slow": 6.16e-3, "fast": 9.1e-3}
    assert logic_flow.power(power_report("9.10e-03", "6.16e-03", ("fast", "slow"))) == {"slow": 9.1e-3,
                                                                                       "fast": 6.16e-3}


@pytest.mark.parametrize("text", [
    "",
    power_report("6.16e-03", "9.10e-03").replace("Corner: fast", "Corner: typical"),
    power_report("6.16e-03", "nan"),
    power_report("6.16e-03", "9.10e-03").replace("Corner: slow\n", ""),
])
def test_missing_or_garbled_power_fails(text):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.power(text)


def test_design_area_is_read():
    assert logic_flow.design_area("x\nDesign area 56188 um^2 45% utilization.\ny\n") == 56188.0


@pytest.mark.parametrize("text", ["", "Design area 56188 um^2\n",
                                  "Design area 1 um^2 4% utilization.\nDesign area 2 um^2 4% utilization.\n"])
def test_missing_or_garbled_area_fails(text):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.design_area(text)
