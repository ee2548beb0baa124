# ---------------------------------------------------------------------------
# test_column_margin  signed trial margins of the column benches
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "column_margin"
sys.path.insert(0, str(ROOT / "benches"))

import column_margin  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "column_margin.py"), *args],
                          capture_output=True, text=True)


def figure(stdout, name):
    values = [float(line.split("=")[1]) for line in stdout.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, stdout
    return values[0]


def test_trials_follow_the_search_of_sar_ctrl():
    assert column_margin.trials(16) == [16]
    assert column_margin.trials(0) == [16, 8, 4, 2, 1]
    assert column_margin.trials(11) == [16, 8, 12, 10, 11]
    assert column_margin.trials(15) == [16, 8, 12, 14, 15]


def test_ideal_lines_give_half_a_count_of_margin_in_millivolts():
    # every trial sits 20 mV from its nearest count, on the right side
    done = run(str(CASES / "good.txt"))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "trial_margin_mv") == pytest.approx(20.0, abs=1e-3)
    assert figure(done.stdout, "wrong_codes") == 0
    assert figure(done.stdout, "margin_unmeasured") == 0


@pytest.mark.parametrize("case", ["first_wrong.txt", "last_wrong.txt"])
def test_a_difference_of_the_wrong_sign_is_the_negative_worst_in_either_place(case):
    # planted 7.5 mV the wrong way, first decision of the run or its last
    done = run(str(CASES / case))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "trial_margin_mv") == pytest.approx(-7.5, abs=1e-3)


def test_a_wrong_code_takes_its_trials_from_the_code_that_was_decided():
    # count 1 decided 0: the trials were 16 8 4 2 1, and at trial 1 CL sat 5 mV below RL
    done = run(str(CASES / "wrong_code.txt"))
    assert figure(done.stdout, "wrong_codes") == 1
    assert figure(done.stdout, "trial_margin_mv") == pytest.approx(-5.0, abs=1e-3)


def test_enable_pulses_that_do_not_match_the_trials_are_counted_unmeasured():
    done = run(str(CASES / "short_pulses.txt"))
    assert done.returncode == 0
    assert figure(done.stdout, "margin_unmeasured") == 1
    assert figure(done.stdout, "trial_margin_mv") == pytest.approx(20.0, abs=1e-3)


def test_codes_are_printed_as_the_codes_script_prints_them():
    done = run(str(CASES / "good.txt"))
    codes = [int(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("code =")]
    assert codes == [16, 1, 0, 16, 0, 15, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 8, 0, 8]


@pytest.mark.parametrize("path", [CASES / "no_rl.txt", ROOT / "tests" / "cases" / "column_codes_garbled.txt",
                                  CASES / "absent.txt"])
def test_a_missing_or_garbled_table_fails(path):
    done = run(str(path))
    assert done.returncode != 0
    assert "trial_margin_mv" not in done.stdout
