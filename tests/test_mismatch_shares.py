# ---------------------------------------------------------------------------
# test_mismatch_shares  offset sigma split by device group
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import mismatch_shares as tool  # noqa: E402

CELLS = (ROOT / "tests" / "cases" / "mismatch_shares" / "cells.spice").read_text()


# ------------------------------- known answers ------------------------------

def test_device_sigma_of_the_pair():
    # 5.856 mV um over sqrt(96 * 0.25)
    assert abs(tool.device_sigma("sky130_fd_pr__pfet_01v8", 96, 0.25) - 1.1953) < 1e-3


def test_share_counts_both_devices_and_the_shift():
    # 0.4 mV shift per mV, 3.064 mV a device, both devices of the pair
    assert abs(tool.share(0.4, 1.0, 3.064) - 1.7332) < 1e-3
    assert abs(tool.share(-0.4, 1.0, 3.064) - 1.7332) < 1e-3
    assert abs(tool.share(0.8, 2.0, 3.064) - 1.7332) < 1e-3


def test_finds_each_device_with_its_size():
    _, model, width, length = tool.find_device(CELLS, "eq_latch", "XMXNP")
    assert (model, width, length) == ("sky130_fd_pr__nfet_01v8", 4.0, 0.3)
    _, model, width, length = tool.find_device(CELLS, "preamp", "XMINP")
    assert (model, width, length) == ("sky130_fd_pr__pfet_01v8", 96.0, 0.25)


def test_source_goes_on_the_named_gate_only():
    out = tool.insert_source(CELLS, "eq_latch", "XMXNP", "LN", 0.001)
    assert "XMXNP LP LN_series T VSS" in out
    assert "Vseries_XMXNP LN_series LN dc 0.001" in out
    assert "XMXNN LN LP T VSS" in out
    assert out.count("LN_series") == 2


def test_offset_read_from_a_sample_run():
    assert tool.parse_offset("offset_mv = -1.25\n") == -1.25


# ------------------------------- refusals ------------------------------------

@pytest.mark.parametrize("device, gate", [("XMXPP", "LN"), ("XMXNP", "LP")])
def test_missing_device_or_wrong_gate_fails(device, gate):
    with pytest.raises(tool.SharesError):
        tool.insert_source(CELLS, "eq_latch", device, gate, 0.001)


@pytest.mark.parametrize("text", ["", "offset_mv = undecided\n", "offset_mv = 1\noffset_mv = 2\n"])
def test_missing_or_garbled_offset_fails(text):
    with pytest.raises(tool.SharesError):
        tool.parse_offset(text)


def test_unknown_model_fails():
    with pytest.raises(tool.SharesError):
        tool.device_sigma("nokit_pfet", 1, 1)


def test_deck_without_the_sample_switch_fails():
    with pytest.raises(tool.SharesError):
        tool.sample_deck("* a deck with no switch\n")


def test_missing_run_folder_fails(tmp_path):
    assert tool.main(["mismatch_shares", str(tmp_path)]) == 1


def test_sizes_read_in_either_case():
    # sign-off writes the parameters in lower case
    _, _, width, length = tool.find_device(CELLS, "eq_latch", "XMXNN")
    assert (width, length) == (4.0, 0.3)


def test_missing_start_up_file_fails(tmp_path):
    # a run folder without sign-off's spice/.spiceinit three levels up
    run = tmp_path / "out" / "spec" / "offset" / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* deck\nMC_MM_SWITCH=0\n")
    (run / "cells.spice").write_text(CELLS)
    assert tool.main(["mismatch_shares", str(run), "--work", str(tmp_path / "work")]) == 1
