# ---------------------------------------------------------------------------
# test_noise_bench  the noise command bench's core copy, deck and figures
# ---------------------------------------------------------------------------

import collections
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise_bench"
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402
import noise_gain  # noqa: E402
import noise_shares  # noqa: E402

SCHEMATIC = (CASES / "schematic.spice").read_text()
EXTRACTED = (CASES / "extracted.spice").read_text()


def lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def devices(text):
    return noise_shares.read_core(text)


# ------------------------------- flattening ---------------------------------

def test_schematic_core_flattens_with_paths():
    flat = noise.flatten(noise.read_subckts(SCHEMATIC), "comparator_core")
    body = lines(flat)
    assert body[0] == ".subckt comparator_core INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS"
    assert body[-1] == ".ends comparator_core"
    # ports by the instance's nets, inner nets with the instance's name in front
    assert "xxpre_xmtail xpre_tail VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 " \
           "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' nrd=0 nrs=0 mult=1 m=1" in body
    assert any(line.startswith("xxpre_xminp ON INP xpre_tail VDD ") for line in body)
    assert any(line.startswith("xxpre_xmrst OP PR ON VSS ") for line in body)
    # preamp2's input on the preamp's outputs, its own tail apart from the preamp's
    assert any(line.startswith("xxpre2_xminp ON2 OP xpre2_tail VDD ") for line in body)
    assert any(line.startswith("xxlat_xminjp xlat_ip ON2 VSS VSS ") for line in body)
    # EQB a net of the core itself, from the pulse cell to the latch
    assert any(line.startswith("xxlat_xmeqp LP EQB LN VDD ") for line in body)
    assert any(line.startswith("xxpulse_xmpbeqb EQB EN xpulse_eqb_mid VDD ") for line in body)
    assert any(line.startswith("xxsr_xmdetp xsr_xp LP LN VSS ") for line in body)
    assert "cxpulse_cweqb EQB VSS 19.6f m=1" in body
    assert "xxpre_xcnp OP INP sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1" in body
    # 8 + 1 preamp, 9 preamp2, 11 eq_latch, 10 + 2 eq_pulse, 6 + 1 sr_stage elements, no instance left
    assert len(body) == 2 + 48
    assert not any(line.split()[-1] in ("preamp", "preamp2", "eq_latch", "sr_stage", "eq_pulse") for line in body)


def test_flat_core_keeps_its_lines():
    flat = noise.flatten(noise.read_subckts(EXTRACTED), "comparator_core")
    assert lines(flat)[1:-1] == [" ".join(line.split()) for line in lines(EXTRACTED)[1:-1]]


def test_copy_of_schematic_core():
    copy, removed = noise.core_copy(SCHEMATIC)
    assert lines(copy)[0] == ".subckt comparator_core_eqports INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS EQB"
    # EQ's and EQB's drivers in the pulse cell, then their stacks' lower devices
    assert removed == ["xxpulse_xmpaeq", "xxpulse_xmnaeq", "xxpulse_xmpbeqb", "xxpulse_xmnaeqb",
                       "xxpulse_xmnbeq", "xxpulse_xmpaeqb"]


def test_copy_of_extracted_core():
    copy, removed = noise.core_copy(EXTRACTED)
    assert lines(copy)[0] == ".subckt comparator_core_eqports INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS EQB"
    # X34's inner net keeps a wire capacitor, so X34 stays
    assert removed == ["X31", "X32", "X35", "X36", "X33"]


def test_both_copies_group_alike():
    schematic = noise_shares.groups_of(devices(noise.core_copy(SCHEMATIC)[0]))
    extracted = noise_shares.groups_of(devices(noise.core_copy(EXTRACTED)[0]))
    counts = [collections.Counter(groups.values()) for groups in (schematic, extracted)]
    assert counts[0] == {"pair": 2, "tail": 1, "loads": 2, "cross_loads": 2, "reset": 1,
                         "pair2": 2, "tail2": 2, "loads2": 2, "cross_loads2": 2, "reset2": 1, "injection": 2,
                         "latch_nmos": 2, "latch_pmos": 2, "equalizer": 2, "steering": 2, "other": 11}
    assert counts[1] == counts[0] + collections.Counter(other=1)
    assert extracted["x34"] == "other"
    assert schematic["xxsr_xmdetp"] == extracted["x39"] == "other"
    assert schematic["xxlat_xmxnp"] == extracted["x19"] == "latch_nmos"
    assert schematic["xxlat_xmstp"] == extracted["x25"] == "steering"
    assert schematic["xxlat_xminjp"] == extracted["x23"] == "injection"


def test_preamp2_devices_land_in_their_groups():
    # the extraction names preamp2's pair, loads and reset by no cell; nets place them
    extracted = noise_shares.groups_of(devices(noise.core_copy(EXTRACTED)[0]))
    schematic = noise_shares.groups_of(devices(noise.core_copy(SCHEMATIC)[0]))
    for group, names, numbers in (("pair2", ("xxpre2_xminp", "xxpre2_xminn"), ("x11", "x12")),
                                  ("tail2", ("xxpre2_xmtail1", "xxpre2_xmtail2"), ("x9", "x10")),
                                  ("loads2", ("xxpre2_xmloadp", "xxpre2_xmloadn"), ("x13", "x14")),
                                  ("cross_loads2", ("xxpre2_xmfbp", "xxpre2_xmfbn"), ("x15", "x16")),
                                  ("reset2", ("xxpre2_xmrst",), ("x17",)),
                                  ("reset", ("xxpre_xmrst",), ("x8",))):
        assert [schematic[name] for name in names] == [group] * len(names), group
        assert [extracted[number] for number in numbers] == [group] * len(numbers), group
    # the preamp's own devices stay in the preamp's groups
    assert schematic["xxpre_xmloadp"] == extracted["x3"] == "loads"
    assert schematic["xxpre_xmfbp"] == extracted["x5"] == "cross_loads"
    assert {noise_shares.PART_OF[name] for name in ("pair2", "tail2", "loads2", "cross_loads2", "reset",
                                                       "reset2")} == {"preamp"}


# ------------------------------- refusals ------------------------------------

def test_core_without_eqb_by_name_fails():
    # the extraction without the label: EQB under a made-up name
    with pytest.raises(noise.BenchError, match="EQB"):
        noise.core_copy(EXTRACTED.replace("EQB ", "a_120_88# "))


def test_netlist_without_core_fails():
    with pytest.raises(noise.BenchError, match="no .subckt comparator_core"):
        noise.core_copy(EXTRACTED.replace("comparator_core", "other_core"))


def test_instance_with_wrong_terminals_fails():
    with pytest.raises(noise.BenchError, match="terminals"):
        noise.core_copy(SCHEMATIC.replace("xpre2 OP ON VBP PR OP2 ON2 VDD VSS preamp2",
                                          "xpre2 OP ON VBP OP2 ON2 VDD VSS preamp2"))


@pytest.mark.parametrize("old, new", [(".ends comparator_core", ""),
                                      (".ends sr_stage", ".param x=1\n.ends sr_stage"),
                                      ("Cw3 DOUT DOUTB 8.8e-16", "Q1 DOUT DOUTB VSS npn")])
def test_garbled_netlist_fails(old, new):
    text = SCHEMATIC if old in SCHEMATIC else EXTRACTED
    assert old in text
    with pytest.raises(noise.BenchError):
        noise.core_copy(text.replace(old, new))


# ------------------------------- deck ---------------------------------------

@pytest.mark.parametrize("name", ["run", "gain"])
def test_deck_fills_its_fields(name):
    deck = noise.fill(noise.DECKS[name].read_text(), "/r/header.spice", "/r/cells.spice", "/r/noise_core.spice")
    assert ".include /r/header.spice\n.include /r/cells.spice\n.include /r/noise_core.spice\n" in \
        "\n".join(line for line in deck.splitlines() if line.startswith(".include")) + "\n"
    assert "set num_threads=1" in deck


def test_noise_deck_holds_the_copy():
    deck = noise.fill(noise.DECKS["run"].read_text(), "h", "n", "c")
    core = next(line.split() for line in deck.splitlines() if line.startswith("xcore"))
    assert core[-1] == noise.COPY and len(core) - 2 == len(noise.COPY_PORTS)
    # the three prints that noise_shares.py reads, each at its limit
    for name, limit in (("window", "250meg"), ("full", "400g"), ("check", "800g")):
        assert f"print all > {noise_shares.FILES[name]}" in deck
        assert f"noise v(lp, ln) vinp dec 40 10k {limit} 1" in deck


def test_gain_deck_writes_the_record():
    deck = noise.fill(noise.DECKS["gain"].read_text(), "h", "n", "c")
    write = next(line.split() for line in deck.splitlines() if line.startswith("wrdata"))
    assert write[1] == noise_gain.RECORD
    assert tuple(["time", *write[2:]]) == noise_gain.COLUMNS
    cores = [line.split() for line in deck.splitlines() if line.startswith("xcore")]
    assert len(cores) == 1 and cores[0][-1] == noise.CORE


@pytest.mark.parametrize("name", ["run", "gain"])
def test_deck_with_a_field_lost_fails(name):
    with pytest.raises(noise.BenchError, match="@CORE@"):
        noise.fill(noise.DECKS[name].read_text().replace(".include @CORE@", ""), "h", "n", "c")


def test_bias_cell_from_xschem_netlist(tmp_path):
    path = tmp_path / "bias.spice"
    path.write_text("** sch_path: bias.sch\n**.subckt bias IBIAS RUN VBP VDD VSS\n*.ipin IBIAS\n"
                    "XMDIODE VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4\n+ nf=1 m=1\n**.ends\n.end\n")
    assert noise.bias_cell(path) == (".subckt bias IBIAS RUN VBP VDD VSS\n"
                                     "XMDIODE VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 m=1\n.ends bias\n")
    with pytest.raises(noise.BenchError, match="missing"):
        noise.bias_cell(tmp_path / "none.spice")


# ------------------------------- logs ---------------------------------------

LOG = "Circuit: * noise\nNo. of Data Rows : 1\ngain_lp_ln = 3.9543868712e-01\n"


def test_clean_log_passes():
    noise.check_log(LOG, "run.log")


@pytest.mark.parametrize("line", [
    "Error: no such vector onoise_total",
    "doAnalyses: TRAN:  Timestep too small",
    "Warning: singular matrix:  check nodes xcore.lp and xcore.ln",
    "tran simulation(s) aborted",
])
def test_log_with_an_error_fails(line):
    with pytest.raises(noise.BenchError, match="gain.log"):
        noise.check_log(LOG + line + "\n", "gain.log")


def test_outside_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], capture_output=True, text=True,
                          env=env, cwd=ROOT)
    assert done.returncode != 0
    assert "noise_mv_rms" not in done.stdout
