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

# mV rms at the input of each group in the case, its output totals over the
# gain of 0.5 (rest: latch tail, SR detector, bias diode)
EXPECTED = {"pair": 1.0, "tail": 0.2, "loads": 0.4, "cross_loads": 1.2, "injection": 1.4,
            "latch_nmos": 1.6, "latch_pmos": 1.8, "equalizer": 2.2, "rest": 0.4386}


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def folder(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASE, copy)
    return copy


# ------------------------------- known answer -------------------------------

def test_each_group_from_its_nets():
    code, out, err = run(CASE)
    assert code == 0, err
    found = {name: float(value) for name, value in LINE.findall(out)}
    assert list(found) == list(EXPECTED)
    for name, wanted in EXPECTED.items():
        assert abs(found[name] - wanted) < 0.004, (name, found[name], wanted)


def test_group_follows_nets_not_names(tmp_path):
    # the diode load and the cross-coupled load swap their gates
    case = folder(tmp_path)
    cells = (case / "cells.spice").read_text()
    cells = cells.replace("XMLOADP OP OP VSS", "XMLOADP OP ON VSS").replace("XMFBP OP ON VSS", "XMFBP OP OP VSS")
    (case / "cells.spice").write_text(cells)
    code, out, err = run(case)
    assert code == 0, err
    found = {name: float(value) for name, value in LINE.findall(out)}
    assert abs(found["loads"] - 1.2) < 0.004 and abs(found["cross_loads"] - 0.4) < 0.004, found


# ------------------------------- refusals ------------------------------------

@pytest.mark.parametrize("name", ["noise_parts.txt", "run.sp", "cells.spice"])
def test_missing_file_fails(tmp_path, name):
    case = folder(tmp_path)
    (case / name).unlink()
    code, out, _ = run(case)
    assert code != 0
    assert not LINE.findall(out)


def test_garbled_value_fails(tmp_path):
    case = folder(tmp_path)
    parts = (case / "noise_parts.txt").read_text().replace("= 3.0000000000e-04", "= 3.0e-0x4", 1)
    (case / "noise_parts.txt").write_text(parts)
    code, out, _ = run(case)
    assert code != 0
    assert not LINE.findall(out)


def test_shares_that_miss_the_total_fail(tmp_path):
    # a device line lost: the groups no longer add up to the deck's total
    case = folder(tmp_path)
    parts = [line for line in (case / "noise_parts.txt").read_text().splitlines()
             if not line.startswith("onoise_total.m.xlat.xmeqn.msky130_fd_pr__nfet_01v8_lvt =")]
    (case / "noise_parts.txt").write_text("\n".join(parts) + "\n")
    code, out, err = run(case)
    assert code != 0
    assert "add up" in err
    assert not LINE.findall(out)


def test_empty_parts_fail(tmp_path):
    case = folder(tmp_path)
    (case / "noise_parts.txt").write_text("")
    code, _, _ = run(case)
    assert code != 0


@pytest.mark.parametrize("line", ["", "gain_lp_ln = 0\n", "gain_lp_ln = 0.5x\n"])
def test_missing_or_bad_gain_fails(tmp_path, line):
    case = folder(tmp_path)
    parts = (case / "noise_parts.txt").read_text().replace("gain_lp_ln = 5.0000000000e-01\n", line)
    (case / "noise_parts.txt").write_text(parts)
    code, out, _ = run(case)
    assert code != 0
    assert not LINE.findall(out)
