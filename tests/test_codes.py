# ---------------------------------------------------------------------------
# test_codes  conversion-code post script of the column benches
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import codes  # noqa: E402
import column_sequence  # noqa: E402

EXPECTED = column_sequence.expected_codes(column_sequence.column_sequence())


def run(*args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "codes.py"), *args],
                          capture_output=True, text=True, env=env)


def figures(stdout, name):
    return [float(line.split("=")[1]) for line in stdout.splitlines() if line.startswith(f"{name} =")]


# ------------------------------ known answers ------------------------------

def test_good_table_gives_every_code_and_no_wrong_code():
    done = run(str(CASES / "column_codes_good.txt"))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout, "code") == EXPECTED
    assert figures(done.stdout, "wrong_codes") == [0]


def test_column_voltage_is_taken_at_the_first_decision_in_millivolts():
    # the table moves CL by 100 mV while the MSB enable is high
    done = run(str(CASES / "column_codes_good.txt"))
    want = [40.0 * code + 12.5 for code in EXPECTED]
    assert figures(done.stdout, "vcol_mv") == pytest.approx(want, abs=0.01)


def test_bits_swapped_in_one_code_count_as_one_wrong_code():
    done = run(str(CASES / "column_codes_swapped_bits.txt"))
    assert done.returncode == 0
    assert figures(done.stdout, "wrong_codes") == [1]
    assert figures(done.stdout, "code")[6] == 1


def test_a_doubled_code_is_wrong():
    done = run(str(CASES / "column_codes_double.txt"))
    assert figures(done.stdout, "wrong_codes") == [1]
    assert figures(done.stdout, "code")[7] == 6


def test_a_missing_conversion_is_wrong():
    done = run(str(CASES / "column_codes_missing.txt"))
    assert done.returncode == 0
    assert figures(done.stdout, "wrong_codes") == [1]


def test_an_extra_conversion_is_wrong():
    lines, wrong = codes.report([(code, 0.1) for code in EXPECTED] + [(3, 0.1)], EXPECTED)
    assert wrong == 1
    assert lines[-1] == "wrong_codes = 1"


def test_an_unknown_bit_is_wrong_even_where_zero_is_expected():
    found = [(code, 0.1) for code in EXPECTED]
    found[2] = (None, 0.0)
    assert EXPECTED[2] == 0
    assert codes.report(found, EXPECTED)[1] == 1


def test_two_conversions_in_the_wrong_order_are_two_wrong_codes():
    found = [(code, 0.1) for code in EXPECTED]
    found[5], found[6] = found[6], found[5]
    assert codes.report(found, EXPECTED)[1] == 2


# ------------------------------ broken inputs ------------------------------

def test_garbled_table_fails():
    done = run(str(CASES / "column_codes_garbled.txt"))
    assert done.returncode != 0
    assert "wrong_codes" not in done.stdout


def test_missing_table_fails(tmp_path):
    done = run(str(tmp_path / "absent.txt"))
    assert done.returncode != 0
    assert "wrong_codes" not in done.stdout


def test_no_table_and_no_run_folder_fails():
    env = {key: value for key, value in __import__("os").environ.items() if key != "SIGNOFF_DIR"}
    done = run(env=env)
    assert done.returncode != 0


def test_table_without_a_finished_conversion_fails(tmp_path):
    header = (CASES / "column_codes_good.txt").read_text().splitlines()[0]
    rows = [" ".join([f"{1e-9 * n:.3e}"] + ["0"] * 9) for n in range(5)]
    path = tmp_path / "flat.txt"
    path.write_text("\n".join([header, *rows]) + "\n")
    done = run(str(path))
    assert done.returncode != 0
    assert "VALID" in done.stderr
