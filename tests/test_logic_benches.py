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
    text = "mismatch at cycle 3\ncase a.txt: cycles 514, failures 12, unknown outputs 3\n$finish\n"
    assert logic_bench.parse_summary(text) == (514, 12, 3)


@pytest.mark.parametrize("text", [
    "",
    "case a.txt: cycles 514, failures twelve, unknown outputs 3\n",
    "case a.txt: cycles 5, failures 0, unknown outputs 0\ncase b.txt: cycles 5, failures 0, unknown outputs 0\n",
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
