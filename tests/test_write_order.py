# ---------------------------------------------------------------------------
# test_write_order  word-line against bit-line margins of the routed logic
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "write_order"


def run(name, period="25"):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "write_order.py"),
                           str(CASES / name), "--period", period],
                          capture_output=True, text=True)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines()}


def test_margins_from_the_routed_edges():
    done = run("good.rpt")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    # word line rises half a period after the bit lines' edge
    assert values["write_setup_margin_slow_ns"] == pytest.approx(12.5 + 2.6094 - 2.9121)
    # bit lines move one period after the word line's falling edge
    assert values["write_hold_margin_slow_ns"] == pytest.approx(25 + 2.4487 - 2.6562)
    assert values["write_same_edge_margin_slow_ns"] == pytest.approx(2.4487 - 2.6562)
    assert values["write_same_edge_margin_fast_ns"] == pytest.approx(0.8860 - 0.9717)
    assert values["write_setup_margin_ns"] == pytest.approx(12.5 + 2.6094 - 2.9121)


def test_worst_is_picked_with_the_corners_in_the_other_order():
    # fast listed first: setup is worst there, hold and same-edge at slow
    values = figures(run("reversed.rpt").stdout)
    assert values["write_setup_margin_ns"] == pytest.approx(12.5 + 0.2 - 1.5)
    assert values["write_hold_margin_ns"] == pytest.approx(25 + 2.0 - 4.0)
    assert values["write_same_edge_margin_ns"] == pytest.approx(2.0 - 4.0)
    assert values["write_hold_margin_fast_ns"] == pytest.approx(25 + 0.5 - 1.0)


def test_period_sets_both_margins():
    values = figures(run("good.rpt", period="50").stdout)
    assert values["write_setup_margin_slow_ns"] == pytest.approx(25 + 2.6094 - 2.9121)
    assert values["write_hold_margin_slow_ns"] == pytest.approx(50 + 2.4487 - 2.6562)


@pytest.mark.parametrize("name", ["missing.rpt", "garbled.rpt", "no_such.rpt"])
def test_missing_or_garbled_report_fails(name):
    done = run(name)
    assert done.returncode != 0
    assert "margin" not in done.stdout
