# ---------------------------------------------------------------------------
# test_noise_shares  noise bench parts and split by device group
# ---------------------------------------------------------------------------
# Cases in tests/cases/noise_shares/, written by its make_cases.py (prints)
# and by hand (noise_core.spice); the transient is tests/cases/noise_gain/known.txt.

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "noise_shares"
RECORD = ROOT / "tests" / "cases" / "noise_gain" / "known.txt"
SCRIPT = ROOT / "benches" / "noise_shares.py"
LINE = re.compile(r"^(\w+) = (\S+)$", re.M)
sys.path.insert(0, str(ROOT / "benches"))

import noise_shares  # noqa: E402

STATIC, DECISION = 0.5, 2.0
# mV rms at the input of each group in the case: preamp groups (preamp2's
# among them) over the static gain, latch groups over the decision gain (other:
# the SR stage's detectors, whose other ends part, and a stack device left on a
# wired net)
EXPECTED = {"pair": 1.0, "tail": 0.2, "loads": 0.4, "cross_loads": 1.2, "reset": 0.1,
            "pair2": 0.7, "tail2": 0.25, "loads2": 0.5, "cross_loads2": 0.9, "reset2": 0.15, "injection": 1.4,
            "latch_nmos": 1.6, "latch_pmos": 1.8, "equalizer": 2.2, "steering": 0.6, "bias": 0.3, "other": 0.5}
PREAMP_GROUPS = ("pair", "tail", "loads", "cross_loads", "reset", "pair2", "tail2", "loads2", "cross_loads2",
                 "reset2", "bias")
PREAMP = math.sqrt(sum(EXPECTED[name] ** 2 for name in PREAMP_GROUPS))
LATCH = math.sqrt(sum(value ** 2 for name, value in EXPECTED.items()) - PREAMP ** 2)


def folder(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASE, copy)
    shutil.copy(RECORD, copy / "noise_gain.txt")
    return copy


def texts(case):
    return {key: (case / name).read_text() for key, name in noise_shares.FILES.items()}


def split(case, static=STATIC, decision=DECISION):
    return noise_shares.split(texts(case), (case / "noise_core.spice").read_text(), static, decision)


def shares(found):
    return {name: found[f"noise_share_{name}_mv_rms"] for name in noise_shares.NAMES}


def edit(case, name, old, new):
    text = (case / name).read_text()
    assert old in text, old
    (case / name).write_text(text.replace(old, new))


def run(case):
    done = subprocess.run([sys.executable, str(SCRIPT), str(case)], capture_output=True, text=True)
    return done.returncode, {name: float(value) for name, value in LINE.findall(done.stdout)}, done.stderr


# ------------------------------- known answer -------------------------------

def test_each_group_from_its_nets():
    found = split(CASE)
    assert list(shares(found)) == list(EXPECTED)
    for name, wanted in EXPECTED.items():
        assert abs(shares(found)[name] - wanted) < 1e-3, (name, shares(found)[name], wanted)
    assert abs(found["noise_preamp_mv_rms"] - PREAMP) < 1e-3
    assert abs(found["noise_latch_mv_rms"] - LATCH) < 1e-3
    assert abs(found["noise_mv_rms"] - math.hypot(PREAMP, LATCH)) < 1e-3
    assert abs(found["noise_latch_rise_pct"] - 0.4) < 1e-3


def test_each_part_takes_its_own_gain():
    # twice the decision gain halves the latch part alone; twice the static gain the preamp part alone
    latch = split(CASE, decision=2 * DECISION)
    preamp = split(CASE, static=2 * STATIC)
    assert abs(latch["noise_latch_mv_rms"] - LATCH / 2) < 1e-3
    assert abs(latch["noise_preamp_mv_rms"] - PREAMP) < 1e-3
    assert abs(preamp["noise_preamp_mv_rms"] - PREAMP / 2) < 1e-3
    assert abs(preamp["noise_latch_mv_rms"] - LATCH) < 1e-3


def test_command_with_the_transient(tmp_path):
    # the known transient's gain is 1.6: the latch part is 2/1.6 of the case's
    code, found, err = run(folder(tmp_path))
    assert code == 0, err
    assert abs(found["gain_lp_ln"] - STATIC) < 1e-9
    assert abs(found["gain_decision"] / 1.6 - 1) < 0.02
    assert abs(found["noise_latch_mv_rms"] / (LATCH * DECISION / 1.6) - 1) < 0.02
    assert abs(found["noise_preamp_mv_rms"] - PREAMP) < 1e-3
    assert abs(found["noise_mv_rms"] - math.hypot(found["noise_preamp_mv_rms"], found["noise_latch_mv_rms"])) < 1e-3
    assert [name for name in found if name.startswith("noise_share_")] == \
        [f"noise_share_{name}_mv_rms" for name in EXPECTED]


def test_group_follows_nets_not_names(tmp_path):
    # the diode load and the cross-coupled load swap their gates
    case = folder(tmp_path)
    edit(case, "noise_core.spice", "x1 VSS ON ON VSS", "x1 VSS OP ON VSS")
    edit(case, "noise_core.spice", "x15 VSS ON OP VSS", "x15 VSS ON ON VSS")
    found = shares(split(case))
    assert abs(found["loads"] - 1.2) < 1e-3 and abs(found["cross_loads"] - 0.4) < 1e-3, found


def test_preamp2_devices_in_their_groups_and_the_preamp_part():
    # x70 and the schematic-named pair device on OP, ON to OP2, ON2; x75's gate unnamed
    case_groups = noise_shares.groups_of(noise_shares.read_core((CASE / "noise_core.spice").read_text()))
    assert case_groups["x70"] == case_groups["xxpre2_xminp"] == "pair2"
    assert [case_groups[name] for name in ("x71", "x72", "x73", "x74", "x75", "x0")] == \
        ["tail2", "loads2", "cross_loads2", "reset", "reset2", "injection"]
    # in the preamp part: twice the static gain halves them, twice the decision gain leaves them
    for name in ("pair2", "tail2", "loads2", "cross_loads2", "reset2"):
        assert noise_shares.PART_OF[name] == "preamp"
        assert abs(shares(split(CASE, static=2 * STATIC))[name] - EXPECTED[name] / 2) < 1e-4, name
        assert abs(shares(split(CASE, decision=2 * DECISION))[name] - EXPECTED[name]) < 1e-4, name


def test_stage_nets_tell_the_two_stages_apart(tmp_path):
    # preamp2's diode load moved to the preamp's outputs: a load of the preamp, and loads2 is empty
    case = folder(tmp_path)
    edit(case, "noise_core.spice", "x72 OP2 OP2 VSS", "x72 OP OP VSS")
    model, terminals = noise_shares.read_core((case / "noise_core.spice").read_text())["x72"]
    row = next(row for row in noise_shares.GROUPS if noise_shares.matches(row, model, terminals, set()))
    assert row[0] == "loads"
    with pytest.raises(noise_shares.SharesError, match="loads2"):
        split(case)


def test_reset_joins_both_outputs():
    # a switch from OP to a net of its own is no reset; either order of OP and ON is
    row = next(row for row in noise_shares.GROUPS if row[0] == "reset")
    assert noise_shares.matches(row, "sky130_fd_pr__nfet_01v8", ["ON", "a_1_2#", "OP", "VSS"], set())
    assert noise_shares.matches(row, "sky130_fd_pr__nfet_01v8", ["OP", "PR", "ON", "VSS"], set())
    assert not noise_shares.matches(row, "sky130_fd_pr__nfet_01v8", ["OP", "PR", "VSS", "VSS"], set())
    assert not noise_shares.matches(row, "sky130_fd_pr__pfet_01v8", ["OP", "PR", "ON", "VDD"], set())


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
    found = shares(split(case))
    for name, wanted in EXPECTED.items():
        assert abs(found[name] - wanted) < 1e-3, (name, found[name], wanted)


def test_latch_needs_its_twin(tmp_path):
    # x67's far end moved off the shared tail net: neither half is the latch now
    case = folder(tmp_path)
    edit(case, "noise_core.spice", "x67 xlat_t LN LP", "x67 xlat_u LN LP")
    with pytest.raises(noise_shares.SharesError, match="latch_nmos"):
        split(case)


def test_latch_twin_of_the_other_polarity_is_not_one():
    devices = {"xa": ("sky130_fd_pr__nfet_01v8", ["LP", "LN", "T", "VSS"]),
               "xb": ("sky130_fd_pr__pfet_01v8", ["LN", "LP", "T", "VDD"])}
    row = next(row for row in noise_shares.GROUPS if row[0] == "latch_nmos")
    channels = {(model, gate, frozenset((drain, source))) for model, (drain, gate, source, _) in devices.values()}
    assert not noise_shares.matches(row, *devices["xa"], channels)


def test_eqb_gate_is_the_equalizer():
    row = next(row for row in noise_shares.GROUPS if row[0] == "equalizer")
    # EQB by its flat name only: a net named EQB is no port of the copy
    assert noise_shares.matches(row, "sky130_fd_pr__pfet_01v8_lvt", ["LP", noise_shares.EQB, "LN", "VDD"], set())
    # EQB by its flat name only: eq_latch's inner name of the earlier core is not it
    assert not noise_shares.matches(row, "sky130_fd_pr__nfet_01v8", ["VSS", "XLAT_EQB", "LN", "VSS"], set())


def test_unlisted_device_is_other_and_counted(tmp_path):
    # a device of a new cell, gate on a net no row names: other, and in the latch part
    case = folder(tmp_path)
    edit(case, "noise_core.spice", "Cw0 OP ON", "x99 VSS xg2_bias xg2_t VSS sky130_fd_pr__nfet_01v8 w=1 l=1\nCw0 OP ON")
    for which in ("window", "full", "check"):
        text = (case / f"noise_{which}.txt").read_text()
        total = float(re.search(r"^onoise_total = (\S+)$", text, re.M)[1])
        text = text.replace(f"onoise_total = {total:.10e}", f"onoise_total = {math.hypot(total, 2.4e-3):.10e}")
        text += "onoise_total.m.xcore.x99.msky130_fd_pr__nfet_01v8 = 2.4000000000e-03\n"
        text += "onoise_total.m.xcore.x99.msky130_fd_pr__nfet_01v8.id = 2.4000000000e-03\n"
        (case / f"noise_{which}.txt").write_text(text)
    found = split(case)
    assert abs(shares(found)["other"] - math.hypot(0.5, 1.2)) < 1e-3
    assert abs(found["noise_latch_mv_rms"] - math.hypot(LATCH, 1.2)) < 1e-3


# ------------------------------- refusals ------------------------------------

def test_table_net_not_in_the_copy_fails(tmp_path):
    # EQB under another name, as when the EQ pulse moves into another cell
    case = folder(tmp_path)
    edit(case, "noise_core.spice", "EQB", "XEQG_EQB")
    with pytest.raises(noise_shares.SharesError, match="net EQB"):
        split(case)


def test_second_stage_outputs_not_in_the_copy_fail(tmp_path):
    # OP2 unlabelled in an extraction: preamp2's groups can't be told
    case = folder(tmp_path)
    edit(case, "noise_core.spice", "OP2", "a_40_12#")
    with pytest.raises(noise_shares.SharesError, match="net OP2"):
        split(case)


@pytest.mark.parametrize("channel", [("near", "OP", "ON"), ("joins", "OP"), ("touches",)])
def test_row_with_an_unknown_channel_fails(monkeypatch, channel):
    rows = [("pair", "preamp", "xcore", ("INP", "INN"), "any", ""), ("reset", "preamp", "xcore", (), channel, "n")]
    monkeypatch.setattr(noise_shares, "GROUPS", rows)
    with pytest.raises(noise_shares.SharesError, match="reset has no channel"):
        noise_shares.groups_of({"xa": ("sky130_fd_pr__pfet_01v8", ["ON", "INP", "T", "VDD"])})


def test_empty_group_fails(tmp_path):
    # the steering switch gone from the copy: its group matches nothing
    case = folder(tmp_path)
    edit(case, "noise_core.spice", "x63 LP EN xlat_ip", "x63 LP VSS xlat_ip")
    with pytest.raises(noise_shares.SharesError, match="steering"):
        split(case)


def test_row_with_an_unknown_part_fails(monkeypatch):
    rows = [("pair", "preamp", "xcore", ("INP", "INN"), "any", ""), ("tail", "nopart", "xcore", ("VBP",), "any", "")]
    monkeypatch.setattr(noise_shares, "GROUPS", rows)
    with pytest.raises(noise_shares.SharesError, match="nopart"):
        noise_shares.groups_of({"xa": ("sky130_fd_pr__pfet_01v8", ["ON", "INP", "T", "VDD"])})


def test_bias_instance_without_lines_fails(tmp_path):
    case = folder(tmp_path)
    for which in ("window", "full", "check"):
        text = (case / f"noise_{which}.txt").read_text()
        (case / f"noise_{which}.txt").write_text(text.replace("m.xbias.", "m.xother."))
    with pytest.raises(noise_shares.SharesError, match="xbias"):
        split(case)


def test_latch_part_not_converged_fails(tmp_path):
    # the channel noise 2 % higher at twice the limit
    case = folder(tmp_path)
    text = (case / "noise_check.txt").read_text()
    old = "onoise_total.m.xcore.x41.msky130_fd_pr__pfet_01v8_lvt.id = "
    value = float(re.search(re.escape(old) + r"(\S+)", text)[1])
    extra = math.sqrt((1.02 ** 2 - 1) * 1e-12 * 1e6 * (LATCH * DECISION) ** 2 + value ** 2)
    (case / "noise_check.txt").write_text(text.replace(f"{old}{value:.10e}", f"{old}{extra:.10e}"))
    with pytest.raises(noise_shares.SharesError, match="converged"):
        split(case)


def test_resistor_floor_does_not_count_as_convergence():
    # the case's check print has the resistors' noise 50 % higher and passes
    found = split(CASE)
    assert found["noise_latch_rise_pct"] < 1


def test_unknown_generator_fails(tmp_path):
    case = folder(tmp_path)
    edit(case, "noise_full.txt", "x61.msky130_fd_pr__nfet_01v8_lvt.rd =", "x61.msky130_fd_pr__nfet_01v8_lvt.xyz =")
    with pytest.raises(noise_shares.SharesError, match="xyz"):
        split(case)


@pytest.mark.parametrize("name", ["noise_window.txt", "noise_full.txt", "noise_check.txt", "noise_core.spice",
                                  "noise_gain.txt"])
def test_missing_file_fails(tmp_path, name):
    case = folder(tmp_path)
    (case / name).unlink()
    code, found, err = run(case)
    assert code != 0
    assert name in err
    assert not found


def test_garbled_transient_fails(tmp_path):
    case = folder(tmp_path)
    edit(case, "noise_gain.txt", "split_zero", "split_nought")
    code, found, err = run(case)
    assert code != 0
    assert "noise_gain.txt" in err
    assert not found


def test_garbled_value_fails(tmp_path):
    case = folder(tmp_path)
    edit(case, "noise_full.txt", "x14.msky130_fd_pr__pfet_01v8 = 1.2000000000e-03",
         "x14.msky130_fd_pr__pfet_01v8 = 1.2e-0x3")
    code, found, _ = run(case)
    assert code != 0
    assert not found


def test_shares_that_miss_the_total_fail(tmp_path):
    # a total 2 % above the devices' sum in power: the groups no longer add up
    case = folder(tmp_path)
    total = float(re.search(r"^onoise_total = (\S+)$", (case / "noise_window.txt").read_text(), re.M)[1])
    edit(case, "noise_window.txt", f"onoise_total = {total:.10e}", f"onoise_total = {1.02 * total:.10e}")
    with pytest.raises(noise_shares.SharesError, match="add up"):
        split(case)


def test_shares_within_one_percent_pass(tmp_path):
    case = folder(tmp_path)
    total = float(re.search(r"^onoise_total = (\S+)$", (case / "noise_full.txt").read_text(), re.M)[1])
    edit(case, "noise_full.txt", f"onoise_total = {total:.10e}", f"onoise_total = {1.005 * total:.10e}")
    assert abs(shares(split(case))["pair"] - 1.0) < 1e-3


def test_core_device_without_its_line_fails(tmp_path):
    # a transistor of the copy that the noise analysis did not name
    case = folder(tmp_path)
    edit(case, "noise_core.spice", "Cw0 OP ON", "x99 VSS EN xlat_t VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3\nCw0 OP ON")
    with pytest.raises(noise_shares.SharesError, match="x99"):
        split(case)


def test_core_line_without_its_device_fails(tmp_path):
    case = folder(tmp_path)
    edit(case, "noise_core.spice", "x55 xsr_xp", "x56 xsr_xp")
    with pytest.raises(noise_shares.SharesError, match="x55"):
        split(case)


def test_garbled_core_fails(tmp_path):
    case = folder(tmp_path)
    edit(case, "noise_core.spice", ".subckt comparator_core_eqports", ".subckt comparator_core")
    with pytest.raises(noise_shares.SharesError, match="comparator_core_eqports"):
        split(case)


@pytest.mark.parametrize("name", ["noise_window.txt", "noise_full.txt"])
def test_empty_print_fails(tmp_path, name):
    case = folder(tmp_path)
    (case / name).write_text("")
    code, found, _ = run(case)
    assert code != 0
    assert not found


@pytest.mark.parametrize("line", ["", "gain_lp_ln = 0\n", "gain_lp_ln = 0.5x\n",
                                  "gain_lp_ln = 5.0000000000e-01\ngain_lp_ln = 5.0000000000e-01\n"])
def test_missing_or_bad_gain_fails(tmp_path, line):
    case = folder(tmp_path)
    edit(case, "noise_window.txt", "gain_lp_ln = 5.0000000000e-01\n", line)
    code, found, _ = run(case)
    assert code != 0
    assert not found


@pytest.mark.parametrize("gain", [0.0, -2.0, float("nan")])
def test_bad_decision_gain_fails(gain):
    with pytest.raises(noise_shares.SharesError, match="decision gain"):
        split(CASE, decision=gain)
