# ---------------------------------------------------------------------------
# test_offset_search.py  offset bench search on a known comparator
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "offset_search"
SEARCH = ROOT / "benches" / "offset_search.sp"

# half the last bracket: 0.125 mV in a corner run, 0.5 mV in a sample
RESOLUTION_MV = 0.065
SAMPLE_RESOLUTION_MV = 0.26
FIGURE = re.compile(r"^\s*(offset_abs_mv|offset_mv)\s*=\s*(\S*)\s*$", re.M)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


# ------------------------------- helpers ------------------------------------

def simulate(deck):
    """ngspice -b on a deck; (exit code, log)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the search cannot be tested")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def figures(log):
    """{name: [value]} as signoff reads them: a word that is no number is nan."""
    found = {}
    for name, text in FIGURE.findall(log):
        value = float(text) if NUMBER.fullmatch(text) else math.nan
        found.setdefault(name, []).append(value)
    return found


def finite(values):
    return [value for value in values if math.isfinite(value)]


def search(name):
    code, log = simulate(CASES / f"{name}.sp")
    assert code == 0, log[-2000:]
    return figures(log), log


def close(values, expected, resolution=RESOLUTION_MV):
    assert len(values) == len(expected), values
    for value, wanted in zip(values, expected):
        assert abs(value - wanted) < resolution, (values, expected)


def runs(log):
    """Transient runs in a log (the operating point that reads the switch is not one)."""
    return len(re.findall(r"(?m)^Initial Transient Solution", log))


# ------------------------------- the shared search --------------------------

def test_bench_includes_the_search():
    bench = (ROOT / "benches" / "offset.sp").read_text()
    assert re.search(r"(?m)^\.include\s+offset_search\.sp\s*$", bench)
    assert ".control" not in bench.lower()


def test_cases_include_the_bench_search():
    for name in ["body", "no_dout", "series_40mv", "kick_short"]:
        deck = (CASES / f"{name}.sp").read_text()
        included = re.search(r"(?m)^\.include\s+(\S*offset_search\.sp)\s*$", deck)
        assert included and (CASES / included[1]).resolve() == SEARCH, name


def test_search_reads_the_sample_switch():
    search = SEARCH.read_text()
    assert re.search(r"(?mi)^v\w*\s+\w+\s+0\s+\{MC_MM_SWITCH\}\s*$", search)


# ------------------------------- known answers ------------------------------

def test_known_offsets_and_sign():
    found, _ = search("known")
    # CM 0.32, 0.02, 0.62; loads 10/20 then 20/10
    close(found["offset_abs_mv"], [3, 1.5] * 3)
    close(found["offset_mv"], [3])


def test_worst_side_in_both_orders():
    # 10/20: the worse side is the first searched (+3 above +1); 20/10: the second
    # (-2 below +0.5), so a signed maximum would read 0.5
    found, _ = search("sides")
    close(found["offset_abs_mv"], [3, 2] * 3)
    close(found["offset_mv"], [2])


def test_common_mode_beyond_the_narrow_window():
    found, _ = search("common_mode")
    close(found["offset_abs_mv"], [3, 1.5, 9, 4.5, 3, 7.5])
    close(found["offset_mv"], [3])


def test_widened_window():
    found, _ = search("wide")
    close(found["offset_abs_mv"], [40, 1.5] * 3)
    close(found["offset_mv"], [40])


# ------------------------------- previous state ------------------------------

def test_both_previous_states_beyond_the_old_kick():
    # 40 mV in series with INP: each side trips at 40 mV plus its own previous
    # state's shift (+1/-1 mV at 10/20, +0.5/-0.5 at 20/10); a kick that does not
    # cross 40 mV starts both sides low and reads 39 and 39.5
    found, _ = search("series_40mv")
    close(found["offset_abs_mv"], [41, 40.5] * 3)
    close(found["offset_mv"], [40])


def test_kick_decided_cleanly_the_other_way_is_a_bound():
    # 120 mV in series with INP: the +100 mV kick decides low, so that side's
    # trip lies beyond the kick and counts as +100 mV; after the -100 mV kick
    # the trip lies beyond the widest window, +64 mV; both are lower bounds
    found, log = search("kick_short")
    close(found["offset_abs_mv"], [100] * 6)
    close(found["offset_mv"], [82])
    assert len(re.findall(r"(?m)^saturated: .*offset_abs_mv", log)) == 6
    assert re.search(r"(?m)^saturated: .*offset_mv", log)
    assert "undecided" not in log


def test_unresolved_latch_is_undecided():
    # DOUT decides cleanly, but LP - LN is 0.18 V at the sampling time
    found, log = search("latch_unresolved")
    assert len(found["offset_abs_mv"]) == 6
    assert not finite(found["offset_abs_mv"]), found
    assert re.search(r"(?m)^offset_mv = undecided$", log)


def retries(log):
    values = re.findall(r"(?m)^retries\s*=\s*(\S+)\s*$", log)
    assert len(values) == 1, log[-2000:]
    return float(values[0])


def test_a_step_on_the_trip_is_run_once_more():
    # bisection steps land on +3 mV and -1.5 mV exactly, where the stand-in's
    # latch stays near its metastable point past the read
    found, log = search("metastable_step")
    close(found["offset_abs_mv"], [3, 1.5] * 3)
    close(found["offset_mv"], [3])
    assert retries(log) >= 1


def test_clean_decisions_are_not_run_again():
    _, log = search("known")
    assert retries(log) == 0


def test_a_latch_unresolved_near_the_trip_after_the_second_run_is_undecided():
    found, log = search("never_resolves")
    assert not finite(found["offset_abs_mv"]), found
    assert re.search(r"(?m)^offset_mv = undecided$", log)


# ------------------------------- mismatch samples ----------------------------

def test_sample_runs_the_signed_case_alone():
    found, log = search("sample_known")
    assert "offset_abs_mv" not in found
    close(found["offset_mv"], [2.5], SAMPLE_RESOLUTION_MV)
    # 6 steps from above, 4 from below at +-4 mV around 3.1 mV; the corner
    # path's other five cases would take far more
    assert runs(log) == 10, runs(log)


def test_sample_keeps_its_sign():
    found, _ = search("sample_negative")
    assert "offset_abs_mv" not in found
    close(found["offset_mv"], [-3.5], SAMPLE_RESOLUTION_MV)


def test_sample_saturated_prints_its_bound():
    # +80 mV: beyond the widest window, so the widest edge stands as its bound
    found, log = search("sample_saturated")
    assert "offset_abs_mv" not in found
    close(found["offset_mv"], [64])
    assert len(re.findall(r"(?m)^saturated: .*offset_mv", log)) == 1


def test_sample_saturated_bound_keeps_its_sign():
    found, _ = search("sample_saturated_negative")
    assert "offset_abs_mv" not in found
    close(found["offset_mv"], [-64])


def test_corner_run_steps():
    # 8 steps for the first side, 5 for each other side at +-2 mV, no fallback
    found, log = search("sides_near")
    close(found["offset_abs_mv"], [3, 2.5] * 3)
    close(found["offset_mv"], [2.5])
    assert runs(log) == 8 + 11*5, runs(log)


# ------------------------------- bounds -------------------------------------

def test_saturated_high_prints_its_bound():
    # +80 mV at 10/20: each 10/20 case prints the widest edge, 64 mV, and says
    # that it is a lower bound
    found, log = search("saturated_high")
    close(found["offset_abs_mv"], [64, 1.5] * 3)
    close(found["offset_mv"], [64])
    assert len(re.findall(r"(?m)^saturated: .*offset_abs_mv", log)) == 3
    assert "offset_abs_mv = saturated" not in log


def test_saturated_low_prints_its_bound():
    # -80 mV at 20/10: the bound is a magnitude; the signed case is 10/20
    found, log = search("saturated_low")
    close(found["offset_abs_mv"], [3, 64] * 3)
    close(found["offset_mv"], [3])
    assert len(re.findall(r"(?m)^saturated: .*offset_abs_mv", log)) == 3
    assert not re.search(r"(?m)^saturated: .*offset_mv", log)


def test_one_side_saturated_bounds_the_mean():
    # +80 mV after a high decision, +60 after a low one: the worst side is the
    # bound, and the signed mean takes the bound for the saturated side
    found, _ = search("saturated_one_side")
    close(found["offset_abs_mv"], [64, 1.5] * 3)
    close(found["offset_mv"], [62])


# ------------------------------- no figure ----------------------------------


@pytest.mark.parametrize("name", ["stuck_high", "stuck_low", "stuck_mid"])
def test_stuck_output_gives_no_figure(name):
    found, _ = search(name)
    assert len(found["offset_abs_mv"]) == 6
    assert not finite(found["offset_abs_mv"]), found
    assert len(found["offset_mv"]) == 1
    assert not finite(found["offset_mv"]), found


def test_mid_rail_output_is_undecided():
    _, log = search("stuck_mid")
    assert len(re.findall(r"(?m)^offset_abs_mv = undecided$", log)) == 6
    assert re.search(r"(?m)^offset_mv = undecided$", log)


def test_missing_output_vector_fails():
    code, log = simulate(CASES / "no_dout.sp")
    found = figures(log)
    assert re.search(r"(?m)^Error", log)
    assert re.search(r"(?m)^offset_mv = undecided$", log)
    assert found.get("offset_abs_mv") and not finite(found["offset_abs_mv"]), found
    assert found.get("offset_mv") and not finite(found["offset_mv"]), found


def test_missing_switch_fails():
    code, log = simulate(CASES / "no_switch.sp")
    assert code != 0
    assert not figures(log)


def test_missing_deck_fails(tmp_path):
    code, log = simulate(tmp_path / "absent.sp")
    assert code != 0
    assert not figures(log)
