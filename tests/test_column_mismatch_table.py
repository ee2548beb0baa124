# ---------------------------------------------------------------------------
# test_column_mismatch_table  wrong codes and trial margins of the samples
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "column_mismatch"


STATE = ROOT / "tests" / "cases" / "crossings"


def run(case, samples=3, state=("state.txt", "state_after.txt")):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "column_mismatch_table.py"),
                           str(CASES / case), "--samples", str(samples), "--run", "signoff sim cases",
                           "--state", *[str(STATE / name) for name in state]],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("case, sample", [("worst_first", 1), ("worst_last", 3)])
def test_the_smallest_margin_and_its_sample_are_found_in_either_order(case, sample):
    done = run(case)
    assert done.returncode == 0, done.stderr
    assert f"The smallest trial margin is -4.50 mV (sample {sample})" in done.stdout
    # mean of -4.5, 12.25 and 8.0
    assert "mean of 5.25 mV" in done.stdout
    assert f"1 of 3 samples gave a wrong code (samples {sample})." in done.stdout
    assert f"| {sample} | 1 | -4.50 | 0 | 7: count 3 read 2 |" in done.stdout


def test_a_sample_that_left_no_figures_is_recorded_as_failed_and_fails():
    done = run("one_failed")
    assert done.returncode == 1
    assert "| 2 | run failed |" in done.stdout
    assert "Samples 2 left no figures" in done.stdout
    assert "The smallest trial margin is 8.00 mV (sample 3)" in done.stdout


def test_a_garbled_figure_a_missing_folder_or_a_wrong_count_fails_with_nothing_written():
    for case, samples in (("garbled", 3), ("absent", 3), ("worst_first", 40)):
        done = run(case, samples)
        assert done.returncode == 1, case
        assert done.stdout == ""


def test_netlists_rebuilt_during_the_runs_are_written_down_and_fail():
    done = run("worst_first", state=("state.txt", "state_after_changed.txt"))
    assert done.returncode == 1
    assert "changed while the runs went on" in done.stdout
    assert "(netlist digest 0123456789ab)" in done.stdout
