"""Slack and route-violation readers of the sequencer flow."""
import json

import pytest

from sequencer_flow import route_violations, worst, worst_slacks


def table(corner, check, groups):
    rows = "\n".join(f"{name:<40}{value:>7.4f}" for name, value in groups)
    return f"scene {corner} {check}\nGroup                                    Slack\n{'-' * 46}\n{rows}\n\n"


def report(slow_setup=3.9756, fast_setup=5.2971, slow_hold=0.7932, fast_hold=0.2185):
    return "".join([
        "[INFO ORD-0030] Using 1 thread(s).\n",
        table("slow", "setup", [("asynchronous", 13.68), ("gated clock", 7.92), ("clk", slow_setup)]),
        table("slow", "hold", [("asynchronous", 1.28), ("gated clock", 1.37), ("clk", slow_hold)]),
        table("fast", "setup", [("asynchronous", 15.04), ("gated clock", 9.27), ("clk", fast_setup)]),
        table("fast", "hold", [("asynchronous", 0.75), ("gated clock", 0.37), ("clk", fast_hold)]),
        "Startpoint: en (input port clocked by clk)\nCorner: slow\n",
    ])


def test_known_report():
    slacks = worst_slacks(report())
    assert slacks == {("slow", "setup"): 3.9756, ("slow", "hold"): 0.7932,
                      ("fast", "setup"): 5.2971, ("fast", "hold"): 0.2185}


@pytest.mark.parametrize("slow, fast", [(-0.25, 0.5), (0.5, -0.25)])
def test_worst_of_both_corners(slow, fast):
    slacks = worst_slacks(report(slow_setup=slow, fast_setup=fast, slow_hold=fast, fast_hold=slow))
    assert worst(slacks, "setup") == -0.25
    assert worst(slacks, "hold") == -0.25


@pytest.mark.parametrize("groups", [[("clk", 2.0), ("gated clock", -1.0)], [("clk", -1.0), ("gated clock", 2.0)]])
def test_worst_group_in_a_table(groups):
    text = report().replace(table("slow", "setup", [("asynchronous", 13.68), ("gated clock", 7.92), ("clk", 3.9756)]),
                            table("slow", "setup", groups))
    assert worst_slacks(text)["slow", "setup"] == -1.0


def test_missing_table_fails():
    text = report().replace(table("fast", "hold", [("asynchronous", 0.75), ("gated clock", 0.37), ("clk", 0.2185)]), "")
    with pytest.raises(ValueError):
        worst_slacks(text)


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        worst_slacks(report().replace("0.7932", "No paths found."))
    with pytest.raises(ValueError):
        worst_slacks("")


def test_route_violations():
    assert route_violations(json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    assert route_violations(json.dumps({"detailedroute__route__drc_errors": 0})) == 0
    with pytest.raises(KeyError):
        route_violations(json.dumps({"globalroute__antenna_diodes_count": 0}))
    with pytest.raises(ValueError):
        route_violations(json.dumps({"detailedroute__route__drc_errors": "ERR"}))
    with pytest.raises(ValueError):
        route_violations("{detailedroute")
