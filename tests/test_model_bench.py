# ---------------------------------------------------------------------------
# test_model_bench  the model command bench's decks, readers, fits and figures
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

VDD = 1.8
# parameters of a made-up corner, and the lines they give
CU_CCL, E_CL, CU_CRL, E_RL = 0.0208, -0.009, 0.0206, -0.0023


def lines_log(frames=model.FRAMES, cu_ccl=CU_CCL, e_cl=E_CL, cu_crl=CU_CRL, e_rl=E_RL, vdd=VDD):
    out = ["Circuit: model_lines", "Doing analysis at TEMP = 27.000000"]
    for f, (n, c) in enumerate(frames):
        cl = vdd * cu_ccl * n + e_cl
        rl = vdd * cu_crl * (c - 0.5) + e_rl
        out.append(f"line_frame {f} cl = {cl:.9g} rl = {rl:.9g}")
    return "\n".join(out) + "\n"


def model_out(codes, vcl_mv=None):
    vcl_mv = vcl_mv or [37.4 * n - 9 for n in range(len(codes))]
    rows = [f"model conversion {i} count {i} code {code} vcl_mv {v:.4f}" for i, (code, v) in enumerate(zip(codes, vcl_mv))]
    return "\n".join(rows + [f"model_tb: done, {len(codes)} conversions"]) + "\n"


# ------------------------------- deck pieces -------------------------------

def test_fill_each_field_once():
    assert model.fill("a @X@ b @Y@\n", {"@X@": 1, "@Y@": "two"}) == "a 1 b two\n"


def test_fill_missing_twice_or_left_fails():
    with pytest.raises(model.BenchError):
        model.fill("a @X@\n", {"@X@": 1, "@Y@": 2})
    with pytest.raises(model.BenchError):
        model.fill("a @X@ @X@\n", {"@X@": 1})
    with pytest.raises(model.BenchError):
        model.fill("a @X@ @Z@\n", {"@X@": 1})


def test_the_decks_fill():
    for name in ("model_lines.sp", "model_offset.sp"):
        text = (ROOT / "benches" / name).read_text()
        fields = {field: "x" for field in set(model.FIELD.findall(text))}
        model.fill(text, fields)


KIT = """* kit
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 a b c d sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
"""


def test_kit_cells_takes_only_the_named():
    text = model.kit_cells(["X1 a 0 0 v v y sky130_fd_sc_hd__buf_1", "Xb a 0 0 v v y SKY130_FD_SC_HD__BUF_2"], KIT)
    assert ".subckt sky130_fd_sc_hd__buf_1" in text and ".subckt sky130_fd_sc_hd__buf_2" in text
    assert "inv_1" not in text
    assert text.count(".ends") == 2


def test_kit_cells_missing_fails():
    with pytest.raises(model.BenchError):
        model.kit_cells(["X1 a 0 0 v v y sky130_fd_sc_hd__nand2_1"], KIT)


def test_frames_cover_both_fits():
    assert [n for n, c in model.FRAMES if c == 16] == model.CL_COUNTS
    assert sorted(c for n, c in model.FRAMES if n == c) == model.RL_CODES
    assert len(set(model.FRAMES)) == len(model.FRAMES)


def test_frame_stimulus_rows_and_code():
    text, stop = model.frame_stimulus([(0, 16), (3, 5)])
    assert stop == 2 * model.FRAME_NS
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    rows = model.rows_of(3)
    for row in range(16):
        # a row high in frame 1 only, from 75 + 38.5 ns
        assert ("113.5n 0" in sources[f"Vrwl{row}"]) == (row in rows)
    assert "38.5n 0" in sources["Vd4"] and "113.5n" not in sources["Vd4"]
    assert "113.5n 0" in sources["Vd0"] and "113.5n 0" in sources["Vd2"] and "113.5n" not in sources["Vd1"]
    assert sources["Vdh"].startswith("Vdh dh_s 0 PWL(0 {vdd}")


def test_frame_reads_one_a_frame():
    text = model.frame_reads([(0, 16), (4, 16)])
    assert "at=63.5n" in text and "at=138.5n" in text
    assert text.count("echo") == 2


# ------------------------------- lines and fits -----------------------------

def test_fit_line_known_answer():
    slope, intercept, residual = model.fit_line([0, 1, 2, 3], [1.0, 3.0, 5.0, 7.0])
    assert slope == pytest.approx(2) and intercept == pytest.approx(1) and residual == pytest.approx(0, abs=1e-12)
    # minimax, not least squares: the worst residual is least
    slope, intercept, residual = model.fit_line([0, 1, 2], [0.0, 1.0, 0.0])
    assert slope == pytest.approx(0, abs=1e-9) and intercept == pytest.approx(0.5) and residual == pytest.approx(0.5)
    # an outlier at the end: the line that splits its error with the others
    slope, intercept, residual = model.fit_line([0, 1, 2, 3], [0.0, 1.0, 2.0, 5.0])
    assert residual == pytest.approx(2 / 3) and slope == pytest.approx(5 / 3)
    # the same points in another order give the same line
    again = model.fit_line([3, 1, 0, 2], [5.0, 1.0, 0.0, 2.0])
    assert again == pytest.approx((slope, intercept, residual))


def test_fit_line_needs_two_abscissae():
    with pytest.raises(model.BenchError):
        model.fit_line([4, 4], [1.0, 2.0])
    with pytest.raises(model.BenchError):
        model.fit_line([1, 2], [1.0])


def test_line_parameters_known_answer():
    readings = model.read_lines(lines_log(), model.FRAMES)
    params = model.line_parameters(readings, VDD)
    assert params["cu_ccl"] == pytest.approx(CU_CCL, rel=1e-6)
    assert params["e_cl"] == pytest.approx(E_CL, abs=1e-8)
    assert params["cu_crl"] == pytest.approx(CU_CRL, rel=1e-6)
    assert params["e_rl"] == pytest.approx(E_RL, abs=1e-8)
    assert params["fit_cl"] < 1e-8 and params["fit_rl"] < 1e-8


def test_line_parameters_ratiometric():
    readings = model.read_lines(lines_log(vdd=1.71), model.FRAMES)
    params = model.line_parameters(readings, 1.71)
    assert params["cu_ccl"] == pytest.approx(CU_CCL, rel=1e-6)


def test_line_parameters_falling_line_fails():
    readings = model.read_lines(lines_log(cu_ccl=-0.02), model.FRAMES)
    with pytest.raises(model.BenchError):
        model.line_parameters(readings, VDD)


def test_read_lines_missing_twice_garbled_or_error_fails():
    good = lines_log()
    missing = "\n".join(line for line in good.splitlines() if not line.startswith("line_frame 3 "))
    with pytest.raises(model.BenchError):
        model.read_lines(missing, model.FRAMES)
    twice = good + "line_frame 3 cl = 0.1 rl = 0.2\n"
    with pytest.raises(model.BenchError):
        model.read_lines(twice, model.FRAMES)
    garbled = good.replace("line_frame 2 cl = ", "line_frame 2 cl = x")
    with pytest.raises(model.BenchError):
        model.read_lines(garbled, model.FRAMES)
    nan = good.replace("line_frame 2 cl = ", "line_frame 2 cl = nan #")
    with pytest.raises(model.BenchError):
        model.read_lines(nan, model.FRAMES)
    with pytest.raises(model.BenchError):
        model.read_lines(good + "Error: no such vector cl\n", model.FRAMES)
    with pytest.raises(model.BenchError):
        model.read_lines(good + "doAnalyses: TRAN:  Timestep too small\n", model.FRAMES)


# ------------------------------- offset ------------------------------------

def test_read_offset_known_answer():
    log = "vos_after_high_mv = -0.1875\nvos_after_low_mv = -0.0625\nvos_mv = -0.125\n"
    assert model.read_offset(log) == pytest.approx(-0.000125)


@pytest.mark.parametrize("log", [
    "vos_mv = undecided\n", "vos_mv = saturated\n", "vos_after_high_mv = 1\n",
    "vos_mv = 1\nvos_mv = 2\n", "vos_mv = 1..2\n", "vos_mv = 0.5\nError: singular matrix\n"])
def test_read_offset_fails(log):
    with pytest.raises(model.BenchError):
        model.read_offset(log)


# ------------------------------- the model ---------------------------------

def test_read_model_known_answer():
    found = model.read_model(model_out(model.COUNTS), model.COUNTS)
    assert [code for code, _ in found] == model.COUNTS
    assert found[2][1] == pytest.approx((2 * 37.4 - 9) / 1000)


def test_read_model_fails():
    with pytest.raises(model.BenchError):       # one conversion short
        model.read_model(model_out(model.COUNTS[:-1]), model.COUNTS)
    with pytest.raises(model.BenchError):       # an unknown code
        model.read_model(model_out(model.COUNTS).replace("code 5 ", "code x "), model.COUNTS)
    with pytest.raises(model.BenchError):       # out of order
        text = model_out(model.COUNTS).replace("conversion 4 count", "conversion 5 count", 1)
        model.read_model(text, model.COUNTS)
    with pytest.raises(model.BenchError):       # another count
        model.read_model(model_out(model.COUNTS).replace("count 7 ", "count 8 "), model.COUNTS)
    with pytest.raises(model.BenchError):       # garbled voltage
        model.read_model(model_out(model.COUNTS).replace("vcl_mv 65.8000", "vcl_mv 65.8.0"), model.COUNTS)
    with pytest.raises(model.BenchError):       # an extra conversion
        model.read_model(model_out(model.COUNTS + [0]), model.COUNTS)


def test_own_wrong_counts_codes_off_their_count():
    assert model.own_wrong([(n, 0.0) for n in model.COUNTS], model.COUNTS) == 0
    codes = [(n, 0.0) for n in model.COUNTS]
    codes[15] = (16, 0.0)
    codes[3] = (2, 0.0)
    assert model.own_wrong(codes, model.COUNTS) == 2
    with pytest.raises(model.BenchError):
        model.own_wrong(codes[:-1], model.COUNTS)


# ------------------------------- comparison --------------------------------

def test_compare_known_answer_and_worst_in_both_orders():
    counts = [0, 1, 2]
    the_model = [(0, 0.010), (1, 0.050), (2, 0.090)]
    transistors = [(0, 0.011), (1, 0.047), (3, 0.0905)]
    lines, mismatches, worst = model.compare(the_model, transistors, counts)
    assert mismatches == 1 and worst == pytest.approx(3.0)
    assert sum("MISMATCH" in line for line in lines) == 1
    # the worst is the largest absolute error wherever it sits and whichever side is higher
    lines, mismatches, worst = model.compare(transistors, the_model, counts)
    assert worst == pytest.approx(3.0)
    lines, mismatches, worst = model.compare(the_model[::-1], transistors[::-1], counts)
    assert worst == pytest.approx(3.0)


def test_compare_missing_or_unread_fails():
    counts = [0, 1]
    with pytest.raises(model.BenchError):
        model.compare([(0, 0.0), (1, 0.04)], [(0, 0.0)], counts)
    with pytest.raises(model.BenchError):
        model.compare([(0, 0.0), (1, 0.04)], [(0, 0.0), (None, 0.04)], counts)
    with pytest.raises(model.BenchError):
        model.compare([(0, 0.0), (1, 0.04)], [(0, 0.0), (1, None)], counts)


# ------------------------------- the column deck ---------------------------

def test_column_deck_reuses_the_column_decks(tmp_path):
    deck = model.column_deck(tmp_path, Path("/h/header.spice"), Path("/h/cells.spice"))
    assert ".include /h/header.spice" in deck and ".include /h/cells.spice" in deck
    assert ".subckt column_comparator" in deck and "Xcolumn" in deck
    assert f".include {tmp_path / 'model_stimulus.sp'}" in deck
    assert "column_stimulus.sp" not in deck and "$ROOT" not in deck
    assert f".include {ROOT / 'column' / 'cim_array.sp'}" in deck
    assert deck.count("v(xcolumn.xarray.xcell") == 16
    stimulus = (tmp_path / "model_stimulus.sp").read_text()
    assert ".param frames=17" in stimulus


# ------------------------------- a real run ---------------------------------
# Logs of the bench model at tt (2026-12-26), in tests/cases/model_bench: the
# parameters that run printed are the known answers.

CASES = ROOT / "tests" / "cases" / "model_bench"


def test_real_lines_give_the_printed_parameters():
    readings = model.read_lines((CASES / "lines_tt.log").read_text(), model.FRAMES)
    params = model.line_parameters(readings, 1.8)
    assert params["cu_ccl"] == pytest.approx(0.0208468, rel=1e-5)
    assert 1000 * params["e_cl"] == pytest.approx(-11.6521, abs=1e-3)
    assert params["cu_crl"] == pytest.approx(0.0206203, rel=1e-5)
    assert 1000 * params["e_rl"] == pytest.approx(-2.0361, abs=1e-3)
    assert 1000 * params["fit_cl"] == pytest.approx(3.2921, abs=1e-3)
    assert 1000 * params["fit_rl"] == pytest.approx(0.2771, abs=1e-3)
    # the lines are read in frame order: RL frames first, then CL at code 16
    assert readings[4] == (0, 16, pytest.approx(-0.00835996), pytest.approx(0.541654))


def test_real_offset_and_model():
    assert 1000 * model.read_offset((CASES / "offset_tt.log").read_text()) == pytest.approx(-0.375)
    found = model.read_model((CASES / "model_tt.log").read_text(), model.COUNTS)
    assert [code for code, _ in found] == model.COUNTS
    assert 1000 * found[11][1] == pytest.approx(401.1144, abs=1e-3)
    assert model.own_wrong(found, model.COUNTS) == 0


def test_model_parameters_keep_the_ratios():
    params = {"cu_ccl": 0.0208468, "cu_crl": 0.0206203, "e_cl": -0.0116521, "e_rl": -0.0020361, "v_os": -0.000375}
    values = model.model_parameters(params, 1.8)
    assert values["CU"] / values["C_CL"] == pytest.approx(0.0208468)
    assert values["CU"] / values["C_RL"] == pytest.approx(0.0206203)
    assert values["C_CL"] == pytest.approx(443.48, abs=0.01)
    assert (values["VDD"], values["E_CL"], values["E_RL"], values["V_OS"]) == (1.8, -0.0116521, -0.0020361, -0.000375)
