# ---------------------------------------------------------------------------
# test_crossings_table  worst values at the corner crossings, as markdown
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = "tests/cases/crossings"


def run(*values, benches="fast op", state=("state.txt", "state_after.txt"), extra=()):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "crossings_table.py"),
                           f"{CASES}/crossings.toml", "--benches", benches,
                           "--values", *[f"{CASES}/{name}" for name in values],
                           "--run", "signoff sim cases", "--state", *[f"{CASES}/{name}" for name in state],
                           *extra],
                          capture_output=True, text=True, cwd=ROOT)


def row(stdout, name):
    lines = [line for line in stdout.splitlines() if line.startswith("| ") and f"| {name}:" in line]
    assert len(lines) == 1, stdout
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def test_the_worst_of_each_crossing_is_shown_against_the_limit():
    done = run("cold.csv", "hot.csv")
    assert done.returncode == 0, done.stderr
    # bench, row, a_cold, b_hot, limit, status
    assert row(done.stdout, "delay") == ["fast", "delay: delay_ns", "3.5", "4.5 (missed)", "at most 4 ns",
                                         "missed at b_hot"]
    assert row(done.stdout, "headroom") == ["op", "headroom: vsd_v", "0.125 (missed)", "0.2",
                                            "at least 0.15 V", "missed at a_cold"]
    assert row(done.stdout, "delay_stretch")[-1] == "missed at a_cold, b_hot (stretch)"


def test_the_worst_is_found_in_either_order_and_a_missing_value_is_missed():
    done = run("cold.csv", "hot_reversed_no_headroom.csv")
    assert done.returncode == 0, done.stderr
    assert row(done.stdout, "delay")[2:4] == ["3.5", "4.5 (missed)"]
    assert row(done.stdout, "headroom")[2:4] == ["0.125 (missed)", "no value"]
    assert row(done.stdout, "headroom")[-1] == "missed at a_cold, b_hot (no value)"


def test_rows_with_samples_and_other_benches_are_left_out():
    done = run("cold.csv", "hot.csv", benches="op")
    assert "| spread:" not in done.stdout and "| delay:" not in done.stdout
    assert "| headroom:" in done.stdout


def test_the_reasons_and_corners_come_from_the_configuration():
    done = run("cold.csv", "hot.csv")
    assert "| b_hot | ff | 1.71 V | 85 C | high, high | Fast and hot, at low supply. |" in done.stdout
    assert "schematic netlists" in done.stdout


def test_the_views_given_replace_the_netlist_labels():
    done = run("cold.csv", "hot.csv", extra=("--views", "the core drawn and extracted"))
    assert done.returncode == 0, done.stderr
    assert "Every figure is simulated with the core drawn and extracted, from" in done.stdout
    assert "schematic netlists" not in done.stdout


def test_a_crossing_run_at_another_temperature_fails():
    done = run("cold.csv", "hot_wrong_temp.csv")
    assert done.returncode != 0 and done.stdout == ""


def test_a_missing_or_garbled_values_file_fails():
    for values in (["cold.csv", "absent.csv"], ["cold.csv", "garbled.csv"], ["cold.csv"]):
        done = run(*values)
        assert done.returncode != 0, values
        assert done.stdout == ""


def test_the_source_state_is_named_and_a_garbled_one_fails():
    done = run("cold.csv", "hot.csv")
    assert done.returncode == 0, done.stderr
    assert ("commit ecf8f01 with uncommitted changes to cells/preamp.sch, sweeps/crossings.toml "
            "(netlist digest 0123456789ab)") in done.stdout
    assert "changed while the runs went on" not in done.stdout
    for state in (("state_garbled.txt", "state_after.txt"), ("absent.txt",), ("state.txt", "cold.csv")):
        done = run("cold.csv", "hot.csv", state=state)
        assert done.returncode != 0 and done.stdout == "", state


def test_netlists_rebuilt_during_the_runs_are_written_down_and_fail():
    done = run("cold.csv", "hot.csv", state=("state.txt", "state_after_changed.txt"))
    assert done.returncode == 1
    assert "changed while the runs went on" in done.stdout
