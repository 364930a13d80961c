"""Figures of the logic's stock flow"""

from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).parent / "cases"

# slack lines of tests/cases/flow_timing.rpt (ns)
SLOW_SETUP, SLOW_HOLD = -7.6172, 0.2097
FAST_SETUP, FAST_HOLD = -0.7029, 0.0736


def route_log():
    return (CASES / "flow_route.log").read_text()


def timing_report():
    return (CASES / "flow_timing.rpt").read_text()


def test_route_violations_known():
    print("the last count of the detailed-route log wins: 2, then 0 violations")
    assert run.route_violations(route_log()) == (0, 0)


def test_route_violations_last_count():
    text = route_log().replace("Number of violations = 0.", "Number of violations = 3.")
    text = text.replace("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin "
                        "violations.\n[INFO ANT-0002] Found 0 net violations.",
                        "[INFO ANT-0002] Found 5 net violations.\n[INFO ANT-0001] Found 0 pin "
                        "violations.\n[INFO ANT-0002] Found 1 net violations.")
    assert run.route_violations(text) == (3, 1)


@pytest.mark.parametrize("cut", ["DRT-0199", "ANT-0002"])
def test_route_violations_missing_count_fails(cut):
    text = "\n".join(line for line in route_log().splitlines() if cut not in line)
    with pytest.raises(run.FlowError):
        run.route_violations(text)


def test_route_violations_garbled_fails():
    text = route_log().replace("Number of violations = 0.", "Number of violations = many.")
    with pytest.raises(run.FlowError):
        run.route_violations(text)


def test_route_violations_unrouted_fails():
    with pytest.raises(run.FlowError):
        run.route_violations(route_log() + "Error: Design has unrouted nets.\n")


def test_corner_slacks_known():
    print("slack lines of the timing report at the slow and fast corners")
    slacks = run.corner_slacks(timing_report())
    assert slacks[("slow", "setup")] == pytest.approx(SLOW_SETUP)
    assert slacks[("fast", "setup")] == pytest.approx(FAST_SETUP)
    assert slacks[("slow", "hold")] == pytest.approx(SLOW_HOLD)
    assert slacks[("fast", "hold")] == pytest.approx(FAST_HOLD)
    assert run.unconstrained(timing_report()) == []


def swapped(text):
    """The report with the two corners' slack values exchanged."""
    lines = []
    for line in text.splitlines():
        if line.startswith("slack slow "):
            line = line.replace("slack slow ", "slack fast ")
        elif line.startswith("slack fast "):
            line = line.replace("slack fast ", "slack slow ")
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("exchange", [False, True])
def test_worst_of_both_corners(exchange):
    print(f"corners {'exchanged' if exchange else 'as reported'}: the worst slack is picked")
    text = swapped(timing_report()) if exchange else timing_report()
    slacks = run.corner_slacks(text)
    assert run.worst(slacks, "setup") == pytest.approx(min(SLOW_SETUP, FAST_SETUP))
    assert run.worst(slacks, "hold") == pytest.approx(min(SLOW_HOLD, FAST_HOLD))


@pytest.mark.parametrize("cut", ["slack slow setup", "slack fast hold"])
def test_corner_slacks_missing_line_fails(cut):
    text = "\n".join(line for line in timing_report().splitlines() if not line.startswith(cut))
    with pytest.raises(run.FlowError):
        run.corner_slacks(text)


@pytest.mark.parametrize("bad", ["slack slow setup -7.8x", "slack typical setup 1.0",
                                 "slack slow setup 1e30", "slack fast hold"])
def test_corner_slacks_garbled_fails(bad):
    with pytest.raises(run.FlowError):
        run.corner_slacks(timing_report() + bad + "\n")


def test_unconstrained_paths_are_reported():
    text = timing_report().replace("check_setup\n", "check_setup\nWarning: There is 1 input port "
                                   "missing set_input_delay.\n  rst_n\n", 1)
    assert len(run.unconstrained(text)) == 1


def test_empty_timing_report_fails():
    with pytest.raises(run.FlowError):
        run.unconstrained("")
    with pytest.raises(run.FlowError):
        run.corner_slacks("")
