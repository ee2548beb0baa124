# ---------------------------------------------------------------------------
# test_noise_shares  noise bench split by device group
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "noise_shares"
SCRIPT = ROOT / "benches" / "noise_shares.py"
LINE = re.compile(r"^noise_share_(\w+)_mv_rms = (\S+)$", re.M)
sys.path.insert(0, str(ROOT / "benches"))

import noise_shares  # noqa: E402

# mV rms at the input of each group in the case: its output totals over the
# gain of 0.5 (rest: the SR stage's detectors, whose other ends part, a stack
# device left on a wired net, and the bias diode)
EXPECTED = {"pair": 1.0, "tail": 0.2, "loads": 0.4, "cross_loads": 1.2, "injection": 1.4,
            "latch_nmos": 1.6, "latch_pmos": 1.8, "equalizer": 2.2, "rest": 0.5}


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def folder(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASE, copy)
    return copy


def edit(case, name, old, new):
    text = (case / name).read_text()
    assert old in text, old
    (case / name).write_text(text.replace(old, new))


def found_in(out):
    return {name: float(value) for name, value in LINE.findall(out)}


# ------------------------------- known answer -------------------------------

def test_each_group_from_its_nets():
    code, out, err = run(CASE)
    assert code == 0, err
    found = found_in(out)
    assert list(found) == list(EXPECTED)
    for name, wanted in EXPECTED.items():
        assert abs(found[name] - wanted) < 0.004, (name, found[name], wanted)


def test_group_follows_nets_not_names(tmp_path):
    # the diode load and the cross-coupled load swap their gates
    case = folder(tmp_path)
    edit(case, "noise_core.spice", "x1 VSS ON ON VSS", "x1 VSS OP ON VSS")
    edit(case, "noise_core.spice", "x15 VSS ON OP VSS", "x15 VSS ON ON VSS")
    code, out, err = run(case)
    assert code == 0, err
    found = found_in(out)
    assert abs(found["loads"] - 1.2) < 0.004 and abs(found["cross_loads"] - 0.4) < 0.004, found


def test_drain_and_source_in_either_order(tmp_path):
    # every transistor with its drain and source swapped: the same groups
    case = folder(tmp_path)
    lines = []
    for line in (case / "noise_core.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 5 and re.fullmatch(r"sky130_fd_pr__[np]fet\w*", words[5]):
            words[1], words[3] = words[3], words[1]
            line = " ".join(words)
        lines.append(line)
    (case / "noise_core.spice").write_text("\n".join(lines) + "\n")
    code, out, err = run(case)
    assert code == 0, err
    found = found_in(out)
    for name, wanted in EXPECTED.items():
        assert abs(found[name] - wanted) < 0.004, (name, found[name], wanted)


def test_latch_needs_its_twin(tmp_path):
    # x67's far end moved off the shared tail net: neither half is the latch now
    case = folder(tmp_path)
    edit(case, "noise_core.spice", "x67 xlat_t LN LP", "x67 xlat_u LN LP")
    code, out, err = run(case)
    assert code == 0, err
    found = found_in(out)
    assert found["latch_nmos"] == 0
    # rest: 2 x (1.2, 1.6, 1.5, 4.8, 6.4) e-4
    assert abs(found["rest"] - 2 * (1.2**2 + 1.6**2 + 1.5**2 + 4.8**2 + 6.4**2) ** 0.5 / 10) < 0.004, found


def test_latch_twin_of_the_other_polarity_is_not_one():
    devices = {"xa": ("sky130_fd_pr__nfet_01v8", ["LP", "LN", "T", "VSS"]),
               "xb": ("sky130_fd_pr__pfet_01v8", ["LN", "LP", "T", "VDD"])}
    assert noise_shares.groups_of(devices) == {"xa": "rest", "xb": "rest"}


def test_eqb_gate_is_the_equalizer():
    devices = {"xa": ("sky130_fd_pr__pfet_01v8_lvt", ["LP", noise_shares.EQB, "LN", "VDD"]),
               "xb": ("sky130_fd_pr__nfet_01v8", ["VSS", "EQB", "LN", "VSS"])}
    # EQB by its flat name only: a net named EQB is no port of the copy
    assert noise_shares.groups_of(devices) == {"xa": "equalizer", "xb": "rest"}


# ------------------------------- refusals ------------------------------------

@pytest.mark.parametrize("name", ["noise_parts.txt", "noise_core.spice"])
def test_missing_file_fails(tmp_path, name):
    case = folder(tmp_path)
    (case / name).unlink()
    code, out, _ = run(case)
    assert code != 0
    assert not LINE.findall(out)


def test_garbled_value_fails(tmp_path):
    case = folder(tmp_path)
    edit(case, "noise_parts.txt", "x14.msky130_fd_pr__pfet_01v8 = 4.0000000000e-04",
         "x14.msky130_fd_pr__pfet_01v8 = 4.0e-0x4")
    code, out, _ = run(case)
    assert code != 0
    assert not LINE.findall(out)


def test_shares_that_miss_the_total_fail(tmp_path):
    # a total 2 % above the devices' sum in power: the groups no longer add up
    case = folder(tmp_path)
    edit(case, "noise_parts.txt", "onoise_total = 1.9678668654e-03", "onoise_total = 2.0072e-03")
    code, out, err = run(case)
    assert code != 0
    assert "add up" in err
    assert not LINE.findall(out)


def test_shares_within_one_percent_pass(tmp_path):
    # 0.5 % above: within the bound, the shares stand
    case = folder(tmp_path)
    edit(case, "noise_parts.txt", "onoise_total = 1.9678668654e-03", "onoise_total = 1.9777e-03")
    code, out, err = run(case)
    assert code == 0, err
    assert abs(found_in(out)["pair"] - 1.0) < 0.004


def test_core_device_without_its_line_fails(tmp_path):
    # a transistor of the copy that the noise analysis did not name
    case = folder(tmp_path)
    edit(case, "noise_core.spice", "Cw0 OP ON", "x99 VSS EN xlat_t VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3\nCw0 OP ON")
    code, out, err = run(case)
    assert code != 0
    assert "x99" in err
    assert not LINE.findall(out)


def test_core_line_without_its_device_fails(tmp_path):
    case = folder(tmp_path)
    edit(case, "noise_core.spice", "x55 xsr_xp", "x56 xsr_xp")
    code, out, err = run(case)
    assert code != 0
    assert not LINE.findall(out)


def test_garbled_core_fails(tmp_path):
    case = folder(tmp_path)
    edit(case, "noise_core.spice", ".subckt comparator_core_eqports", ".subckt comparator_core")
    code, out, err = run(case)
    assert code != 0
    assert "comparator_core_eqports" in err
    assert not LINE.findall(out)


def test_empty_parts_fail(tmp_path):
    case = folder(tmp_path)
    (case / "noise_parts.txt").write_text("")
    code, _, _ = run(case)
    assert code != 0


@pytest.mark.parametrize("line", ["", "gain_lp_ln = 0\n", "gain_lp_ln = 0.5x\n",
                                  "gain_lp_ln = 5.0000000000e-01\ngain_lp_ln = 5.0000000000e-01\n"])
def test_missing_or_bad_gain_fails(tmp_path, line):
    case = folder(tmp_path)
    edit(case, "noise_parts.txt", "gain_lp_ln = 5.0000000000e-01\n", line)
    code, out, _ = run(case)
    assert code != 0
    assert not LINE.findall(out)
