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

# half a bisection step: 0.25 mV steps narrow, 0.125 mV after a fallback
RESOLUTION_MV = 0.126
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


def close(values, expected):
    assert len(values) == len(expected), values
    for value, wanted in zip(values, expected):
        assert abs(value - wanted) < RESOLUTION_MV, (values, expected)


# ------------------------------- the shared search --------------------------

def test_bench_includes_the_search():
    bench = (ROOT / "benches" / "offset.sp").read_text()
    assert re.search(r"(?m)^\.include\s+offset_search\.sp\s*$", bench)
    assert ".control" not in bench.lower()


def test_cases_include_the_bench_search():
    body = (CASES / "body.sp").read_text()
    included = re.search(r"(?m)^\.include\s+(\S*offset_search\.sp)\s*$", body)
    assert included and (CASES / included[1]).resolve() == SEARCH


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


# ------------------------------- no figure ----------------------------------

def test_saturated_high_is_no_number():
    found, log = search("saturated_high")
    values = found["offset_abs_mv"]
    assert len(values) == 6
    assert not finite(values[0::2]), values
    close(values[1::2], [1.5] * 3)
    assert not finite(found["offset_mv"])
    assert "offset_abs_mv = saturated" in log


def test_saturated_low_is_no_number():
    found, _ = search("saturated_low")
    values = found["offset_abs_mv"]
    assert len(values) == 6
    close(values[0::2], [3] * 3)
    assert not finite(values[1::2]), values
    close(found["offset_mv"], [3])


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


def test_missing_deck_fails(tmp_path):
    code, log = simulate(tmp_path / "absent.sp")
    assert code != 0
    assert not figures(log)
