# ---------------------------------------------------------------------------
# test_noise_gain  gain at the decision from the three-run transient
# ---------------------------------------------------------------------------
# Cases in tests/cases/noise_gain/, written by its make_cases.py.

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise_gain"
SCRIPT = ROOT / "benches" / "noise_gain.py"
sys.path.insert(0, str(ROOT / "benches"))

import noise_gain  # noqa: E402

KNOWN = (CASES / "known.txt").read_text()


def gain_of(text):
    return noise_gain.decision_gain(noise_gain.read_record(text))


def edit_rows(text, change):
    """The record with change(row) applied to every data row (a list of floats)."""
    lines = text.splitlines()
    rows = []
    for line in lines[1:]:
        row = [float(word) for word in line.split()]
        change(row)
        rows.append(" " + " ".join(f"{value: .8e}" for value in row))
    return "\n".join([lines[0], *rows]) + "\n"


def column(name):
    return noise_gain.COLUMNS.index(name)


# ------------------------------- known answers ------------------------------

@pytest.mark.parametrize("name, gain, tau", [("known.txt", 1.6, 150e-12), ("slow.txt", 0.8, 300e-12),
                                             ("unequal.txt", 1.6, 150e-12)])
def test_known_gain_and_time_constant(name, gain, tau):
    found = gain_of((CASES / name).read_text())
    assert abs(found["gain"] / gain - 1) < 0.02, found
    assert abs(found["tau"] / tau - 1) < 0.02, found


def test_release_is_the_last_fall_of_eq():
    # EQ also falls at 7.3 ns and rises at 17.7 ns; the release is its fall at 32.3 ns
    found = gain_of(KNOWN)
    assert abs(found["release"] - 32.3e-9) < 1e-12
    # EQ is off (below VDD/10) 24 ps after it, at the next 20 ps point
    assert abs(found["start"] - 32.34e-9) < 1e-15
    assert abs(found["end"] - found["start"] - 2 * found["tau"]) < 1e-15


def test_eq_edges_swapped_fail():
    # EQ inverted: its last fall is the rise at 17.7 ns, where nothing grows
    vdd = column("supply")
    inverted = edit_rows(KNOWN, lambda row: row.__setitem__(column("eq_zero"), row[vdd] - row[column("eq_zero")]))
    with pytest.raises(noise_gain.GainError):
        gain_of(inverted)


def test_lp_ln_swapped_fails():
    def swap(row):
        for name in ("split_plus", "split_zero", "split_minus"):
            row[column(name)] = -row[column(name)]
    with pytest.raises(noise_gain.GainError, match="against the input"):
        gain_of(edit_rows(KNOWN, swap))


def test_inputs_swapped_fail():
    def swap(row):
        plus, minus = column("input_plus"), column("input_minus")
        row[plus], row[minus] = row[minus], row[plus]
    with pytest.raises(noise_gain.GainError, match="one of each sign"):
        gain_of(edit_rows(KNOWN, swap))


def test_release_charge_cancels():
    # 3 mV more release residue in all three runs leaves the gain as it was
    record = noise_gain.read_record(KNOWN)
    grow = np.exp(np.clip(record["time"] - 32.3e-9, 0, None) / 150e-12)
    for name in ("split_plus", "split_zero", "split_minus"):
        record[name] = record[name] - 3e-3 * grow
    found = noise_gain.decision_gain(record)
    assert abs(found["gain"] / 1.6 - 1) < 0.02, found


def test_linear_runs_never_part():
    # no compression: the record ends before the signs part
    record = noise_gain.read_record(KNOWN)
    keep = record["time"] < 32.3e-9 + 250e-12
    with pytest.raises(noise_gain.GainError, match="never part"):
        noise_gain.decision_gain({name: values[keep] for name, values in record.items()})


def test_parting_inside_the_window_fails():
    # the minus run compressed early: the signs part before two time constants
    record = noise_gain.read_record(KNOWN)
    after = record["time"] > 32.35e-9
    record["split_minus"] = np.where(after, record["split_zero"] + 0.97 * (record["split_minus"] - record["split_zero"]),
                                     record["split_minus"])
    with pytest.raises(noise_gain.GainError, match="part"):
        noise_gain.decision_gain(record)


def test_no_exponential_fails():
    # LP - LN as a ramp from release: not one exponential
    record = noise_gain.read_record(KNOWN)
    ramp = np.clip(record["time"] - 32.3e-9, 0, None) * 1e6
    record["split_plus"] = record["split_zero"] + 0.5e-3 * ramp + 0.5e-3 * 3e3 * ramp ** 2
    record["split_minus"] = record["split_zero"] - 0.5e-3 * ramp
    with pytest.raises(noise_gain.GainError):
        noise_gain.decision_gain(record)


# ------------------------------- refusals ------------------------------------

@pytest.mark.parametrize("old, new", [
    ("split_minus", "split_other"),
    ("eq_zero         supply", "supply         eq_zero"),
    (" 3.00000000e-08 ", " 3.0000x000e-08 "),
    (" 3.00000000e-08 ", " nan "),
    (" 3.00000000e-08 ", " "),
])
def test_garbled_record_fails(old, new):
    assert old in KNOWN
    with pytest.raises(noise_gain.GainError):
        gain_of(KNOWN.replace(old, new, 1))


def test_time_out_of_order_fails():
    lines = KNOWN.splitlines()
    lines[40], lines[41] = lines[41], lines[40]
    with pytest.raises(noise_gain.GainError, match="time"):
        gain_of("\n".join(lines))


@pytest.mark.parametrize("text", ["", KNOWN.splitlines()[0] + "\n", "\n".join(KNOWN.splitlines()[:6])])
def test_empty_or_short_record_fails(text):
    with pytest.raises(noise_gain.GainError):
        gain_of(text)


def test_no_release_fails():
    flat = edit_rows(KNOWN, lambda row: row.__setitem__(column("eq_zero"), row[column("supply")]))
    with pytest.raises(noise_gain.GainError, match="no release"):
        gain_of(flat)


# ------------------------------- command -------------------------------------

def test_command_prints_the_gain(tmp_path):
    (tmp_path / noise_gain.RECORD).write_text(KNOWN)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert abs(float(lines["gain_decision"]) / 1.6 - 1) < 0.02
    assert abs(float(lines["tau_regeneration_ps"]) / 150 - 1) < 0.02


def test_command_without_record_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "gain_decision" not in done.stdout
