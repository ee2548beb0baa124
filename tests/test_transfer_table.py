# ---------------------------------------------------------------------------
# test_transfer_table  the datasheet's transfer table from column runs
# ---------------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import column_sequence  # noqa: E402

EXPECTED = column_sequence.expected_codes(column_sequence.column_sequence())


def folder(tmp_path, name, case):
    """A run folder holding one case table as column_codes.txt."""
    path = tmp_path / name
    path.mkdir()
    shutil.copy(CASES / case, path / "column_codes.txt")
    return path


def run(out, *corners):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "transfer_table.py"), str(out),
                           "--run", "test run", *corners], capture_output=True, text=True)


def rows(out):
    lines = out.read_text().splitlines()
    assert lines[0] == "# written by tools/transfer_table.py from: test run"
    assert lines[1] == "corner,conversion,count,code,vcol_mv"
    return [line.split(",") for line in lines[2:]]


# ------------------------------ known answers ------------------------------

def test_good_run_gives_code_equal_to_count_and_volts_in_millivolts(tmp_path):
    good = folder(tmp_path, "tt", "column_codes_good.txt")
    out = tmp_path / "transfer.csv"
    done = run(out, f"tt={good}")
    assert done.returncode == 0, done.stderr
    table = rows(out)
    assert [int(row[2]) for row in table] == EXPECTED
    assert [int(row[3]) for row in table] == EXPECTED
    # the case table moves CL by 40 mV a code plus 12.5 mV at the MSB decision
    assert [float(row[4]) for row in table] == pytest.approx([40.0 * c + 12.5 for c in EXPECTED], abs=0.01)


def test_a_wrong_code_is_written_as_read_at_its_own_conversion(tmp_path):
    swapped = folder(tmp_path, "ss_cold", "column_codes_swapped_bits.txt")
    out = tmp_path / "transfer.csv"
    assert run(out, f"ss_cold={swapped}").returncode == 0
    table = rows(out)
    assert table[6][3] == "1" and int(table[6][2]) == EXPECTED[6] != 1
    assert all(row[2] == row[3] for number, row in enumerate(table) if number != 6)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_corners_keep_the_order_given(tmp_path, order):
    good = folder(tmp_path, "good", "column_codes_good.txt")
    swapped = folder(tmp_path, "swapped", "column_codes_swapped_bits.txt")
    where = {"tt": good, "ss_cold": swapped}
    out = tmp_path / "transfer.csv"
    assert run(out, *(f"{corner}={where[corner]}" for corner in order)).returncode == 0
    table = rows(out)
    assert [row[0] for row in table] == [order[0]] * len(EXPECTED) + [order[1]] * len(EXPECTED)
    wrong = [row[0] for row in table if row[2] != row[3]]
    assert wrong == ["ss_cold"]


# ------------------------------ broken inputs ------------------------------

@pytest.mark.parametrize("case", ["column_codes_garbled.txt", "column_codes_missing.txt"])
def test_garbled_or_short_run_fails_and_writes_nothing(tmp_path, case):
    bad = folder(tmp_path, "bad", case)
    out = tmp_path / "transfer.csv"
    done = run(out, f"tt={bad}")
    assert done.returncode != 0
    assert not out.exists()


def test_missing_table_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    out = tmp_path / "transfer.csv"
    assert run(out, f"tt={empty}").returncode != 0
    assert not out.exists()


def test_a_corner_named_twice_fails(tmp_path):
    good = folder(tmp_path, "good", "column_codes_good.txt")
    out = tmp_path / "transfer.csv"
    assert run(out, f"tt={good}", f"tt={good}").returncode != 0
    assert not out.exists()


def test_an_argument_without_a_corner_fails(tmp_path):
    good = folder(tmp_path, "good", "column_codes_good.txt")
    assert run(tmp_path / "transfer.csv", str(good)).returncode != 0
