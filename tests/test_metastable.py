# ---------------------------------------------------------------------------
# test_metastable  the metastable-line fit and the run-log reader
# ---------------------------------------------------------------------------
# Cases in tests/cases/metastable/, written by its make_cases.py (trajectories)
# and by hand (run logs).

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import metastable as tool  # noqa: E402

CASES = ROOT / "tests" / "cases" / "metastable"

# the synthetic line: LN = 1.367 LP - 0.312 V, crossing LP = LN at 0.85 V
SLOPE, INTERCEPT, CROSSING = 1.367, -0.312, 0.8501


# ------------------------------- known answers ------------------------------

def test_known_line():
    fit = tool.fit_file(CASES / "line_lp_ln.txt", 1.8)
    assert abs(fit["slope"] - SLOPE) < 1e-3
    assert abs(fit["intercept"] - INTERCEPT) < 1e-3
    assert abs(fit["crossing"] - CROSSING) < 1e-3
    assert len(fit["points"]) == 9


def test_columns_in_either_order():
    # the header names the columns; LN before LP gives the same line
    first = tool.fit_file(CASES / "line_lp_ln.txt", 1.8)
    second = tool.fit_file(CASES / "line_ln_lp.txt", 1.8)
    assert abs(second["slope"] - SLOPE) < 1e-3
    assert abs(second["intercept"] - INTERCEPT) < 1e-3
    assert abs(first["crossing"] - second["crossing"]) < 1e-9


def test_axes_are_lp_then_ln():
    # runs separated by LP = 1.367 LN - 0.312 read as LN = LP/1.367 + 0.312/1.367:
    # the same crossing, the slope and intercept of LN against LP
    fit = tool.fit_file(CASES / "line_mirror.txt", 1.8)
    assert abs(fit["slope"] - 1 / SLOPE) < 1e-3
    assert abs(fit["intercept"] + INTERCEPT / SLOPE) < 1e-3
    assert abs(fit["crossing"] - CROSSING) < 1e-3


def test_crossing_sign_and_parallel_line():
    assert abs(tool.bisector_crossing(SLOPE, INTERCEPT) - CROSSING) < 1e-3
    assert abs(tool.bisector_crossing(0.9, 0.08) - 0.8) < 1e-9
    assert tool.bisector_crossing(1.0, 0.01) is None


def test_distance_above_the_line():
    # the rail start (1.8, 1.8) against LN = 0.9 LP + 0.08: 1.8 - 1.7 = +0.1 V
    assert abs(tool.distance_ln(0.9, 0.08, 1.8, 1.8) - 0.1) < 1e-12
    assert abs(tool.distance_ln(0.9, 0.08, 1.8, 1.6) + 0.1) < 1e-12


def test_turn_is_midpoint_of_the_closest_pair():
    starts = [(1.0, 0.2), (1.0, 0.9), (1.0, 0.95), (1.0, 1.6), (1.2, 1.0), (1.2, 1.1)]
    outcomes = [1, 1, -1, -1, 1, -1]
    points = tool.boundary_points(starts, outcomes)
    assert np.allclose(points, [[1.0, 0.925, 0.025], [1.2, 1.05, 0.05]])


def test_outcome_reads_the_end():
    up = np.array([[0, 0.9, 0.8], [1e-9, 1.8, 0.0]])
    down = np.array([[0, 0.8, 0.9], [1e-9, 0.0, 1.8]])
    assert tool.outcome(up, 1.8) == 1
    assert tool.outcome(down, 1.8) == -1


# ------------------------------- bad inputs ---------------------------------

@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "swapped_data.txt", "unresolved.txt"])
def test_bad_trajectories_fail(name):
    with pytest.raises(tool.MetastableError):
        tool.fit_file(CASES / name, 1.8)


def test_command_line_fails_on_a_missing_file(capsys):
    assert tool.main(["fit", str(CASES / "missing.txt")]) == 1
    assert tool.main(["fit", str(CASES / "line_lp_ln.txt")]) == 0
    assert "metastable_crossing_v = 0.850136" in capsys.readouterr().out


def test_column_that_turns_twice_fails():
    with pytest.raises(tool.MetastableError):
        tool.boundary_points([(1.0, 0.2), (1.0, 0.5), (1.0, 0.9)], [1, -1, 1])


def test_lower_start_ending_low_fails():
    # below the line LP must end high; the reverse means LP and LN swapped
    with pytest.raises(tool.MetastableError):
        tool.boundary_points([(1.0, 0.2), (1.0, 0.9)], [-1, 1])


def test_too_few_columns_fail():
    with pytest.raises(tool.MetastableError):
        tool.fit_line([[1.0, 0.9, 0.001], [1.1, 1.0, 0.001]])


# --------------------------------- run logs ---------------------------------

def test_log_both_orders_and_bounds():
    cm, starts, offsets = tool.parse_log((CASES / "run_good.log").read_text())
    assert abs(cm - 0.605257) < 1e-9
    # unequal values in the two orders stay with their own loads
    assert offsets[(10, 20)] == ("found", 169.214)
    assert offsets[(20, 10)] == ("found", -120.5)
    assert starts[(10, 10)] == (1.23456, 1.23456)
    # a trip beyond the range is a bound, never a number
    assert offsets[(10, 30)] == ("above", 200.0)
    assert tool.offset_text(*offsets[(10, 30)]).startswith("> +200")
    assert tool.offset_text(*offsets[(30, 10)]).startswith("< -200")
    assert tool.offset_text("undecided", 0.0) == "undecided"
    assert tool.offset_text(*offsets[(20, 10)]) == "-120.50"


@pytest.mark.parametrize("name", ["run_missing.log", "run_garbled.log"])
def test_bad_logs_fail(name):
    with pytest.raises(tool.MetastableError):
        tool.parse_log((CASES / name).read_text())


# ------------------------------ windowed fit --------------------------------

def curved_points():
    # straight, LN = 0.92 LP + 0.06, within 0.25 V of its crossing at 0.75 V,
    # bending towards the bisector beyond it
    lp = np.round(np.arange(0.2, 1.81, 0.1), 6)
    ln = 0.92 * lp + 0.06 + np.where(lp > 1.0, 0.05 * (lp - 1.0) ** 2 * 10, 0.0)
    return np.column_stack([lp, ln, np.full(len(lp), 1e-4)])


def test_window_keeps_the_line_near_its_crossing():
    slope, intercept, residual, used = tool.fit_near_crossing(curved_points(), 0.2)
    assert abs(slope - 0.92) < 1e-6
    assert abs(intercept - 0.06) < 1e-6
    assert abs(tool.bisector_crossing(slope, intercept) - 0.75) < 1e-6
    assert used == 4 and residual < 1e-9
    # without the window the bend pulls the line away
    slope_all, _, _, used_all = tool.fit_near_crossing(curved_points())
    assert used_all == 17 and abs(slope_all - 0.92) > 0.02


def test_separatrix_between_and_beyond_the_columns():
    points = np.array([[1.6, 1.55, 0], [1.7, 1.65, 0], [1.8, 1.76, 0]])
    assert abs(tool.separatrix_at(points, 1.65) - 1.60) < 1e-12
    # 13 mV beyond the last column, on the last pair's slope
    assert abs(tool.separatrix_at(points, 1.813) - (1.76 + 1.1 * 0.013)) < 1e-12
    with pytest.raises(tool.MetastableError):
        tool.separatrix_at(points, 2.0)
