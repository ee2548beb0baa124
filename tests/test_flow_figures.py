# ---------------------------------------------------------------------------
# test_flow_figures  routing and slack figures of the flow bench
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def run(route="route_clean.log", drc="drc_clean.rpt", slack="slack_good.rpt"):
    return subprocess.run(
        [sys.executable, str(ROOT / "flow" / "figures.py"),
         "--route-log", str(CASES / route), "--drc", str(CASES / drc),
         "--slack", str(CASES / slack)],
        capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in values
        values[name] = float(value)
    return values


# ------------------------------ known answers ------------------------------

def test_clean_route_and_worst_slack_over_both_corners():
    done = run()
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(1.7080)
    assert values["hold_slack_ns"] == pytest.approx(0.1954)
    assert values["setup_slack_slow_ns"] == pytest.approx(1.7080)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.4645)
    assert values["setup_slack_fast_ns"] == pytest.approx(2.2204)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.1954)


def test_worst_is_picked_with_the_corners_in_the_other_order():
    # here setup is worst at the fast corner and hold at the slow one
    done = run(slack="slack_reversed.rpt")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["setup_slack_ns"] == pytest.approx(-0.25)
    assert values["hold_slack_ns"] == pytest.approx(0.05)
    assert values["setup_slack_fast_ns"] == pytest.approx(-0.25)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.05)


def test_last_router_count_and_last_antenna_check_are_counted():
    # 2 left after the last iteration (not the first 5), 1 antenna net after repair
    done = run(route="route_dirty.log", drc="drc_two.rpt")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["drc_violations"] == 2
    assert values["antenna_violations"] == 1
    assert values["route_violations"] == 3


# ------------------------------ bad inputs ---------------------------------

@pytest.mark.parametrize("inputs", [
    {"route": "route_unfinished.log"},
    {"route": "route_dirty.log", "drc": "drc_clean.rpt"},
    {"drc": "drc_two.rpt"},
    {"slack": "slack_missing_corner.rpt"},
    {"slack": "slack_garbled.rpt"},
    {"route": "no_such.log"},
    {"slack": "no_such.rpt"},
])
def test_missing_or_garbled_input_fails(inputs):
    done = run(**inputs)
    assert done.returncode != 0
    assert "_slack_ns" not in done.stdout
    assert "route_violations" not in done.stdout
