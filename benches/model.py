#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model  command bench: the real-number column model against the transistors
# ---------------------------------------------------------------------------
"""The column model's bench (bench `model`) and its own row (bench
`model_own`, with --own), run by signoff once a corner in $SIGNOFF_DIR.

    model.py          block runs, the model, the transistor column
    model.py --own    block runs and the model only

1. Block runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (cim_cell, ref_dac,
   bias and comparator_core as configured; the kit's logic cells that the
   decks name are copied from the kit's SPICE into kit_cells.spice):
   - lines.sp (benches/model_lines.sp): the array and the DAC on their lines,
     each on its comparator input; V_CL for counts 0, 4, 8, 11, 13, 15, 16 at
     the MSB trial (code 16) and V_RL for the one-bit codes 1, 2, 4, 8, 16
     (count at the code), read where the column's first EN rises. Straight
     lines fitted for the least worst residual (minimax) give Cu/C_CL and e_CL
     from V_CL = VDD Cu/C_CL n + e_CL, and Cu/C_RL and e_RL from
     V_RL = VDD Cu/C_RL (c - 1/2) + e_RL.
   - offset.sp (benches/model_offset.sp): the core alone, a bisection of its
     trip point after either previous decision; V_os is their mean.
2. The model (model/column_model.sv: rtl/sar_ctrl.sv around
   model/column_analog.sv) under benches/model_tb.sv in Icarus, counts 0..16,
   compiled into $SIGNOFF_DIR with the corner's parameters (iverilog -P).
3. Without --own: the transistor column, column/column.sp with the decks'
   body benches/column_body.sp and the comparator of benches/column.sp, read
   from those files and run with a stimulus of its own: the same counts 0..16
   once, with the weights set to 1 by .ic (the write path is the column
   bench's), from benches/column_sequence.py. The table is read by
   benches/codes.py.

Prints the parameters (cu_ccl, e_cl_mv, cu_crl, e_rl_mv, v_os_mv, and the
largest fit residuals), then

    model_wrong_codes = N        --own: model codes that differ from the counts
    code_mismatches = N          model codes that differ from the transistors'
    vcol_err_mv = X              worst |V_CL model - V_CL transistors| at the
                                 MSB decision over the counts

A failed run, an ngspice error, or a figure that can't be read prints no
figure and exits 1. Nothing is cached: every run simulates its blocks.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))

import codes  # noqa: E402
import column_sequence  # noqa: E402

COUNTS = list(range(17))
# Frames of lines.sp, (count n, code c): the one-bit codes with the count at
# the code for V_RL, then counts at the MSB trial (code 16) for V_CL, closer
# where the input pair bends the line as CL nears RL (doc/model.md).
CL_COUNTS = [0, 4, 8, 11, 13, 15, 16]
RL_CODES = [1, 2, 4, 8, 16]
FRAMES = [(c, c) for c in RL_CODES if c != 16] + [(n, 16) for n in CL_COUNTS]
FRAME_NS = 75.0
ROWS_NS = 38.5          # rows and DAC move, as at phi1's falling edge
READ_NS = 63.5          # the column's first EN rise, 25 ns later
EN_NS = (64.5, 74.5)    # an EN pulse after the read, as the column's last decision
EDGE_NS = 0.1
CU_FF = 9.245           # the kit's cap_mim_m3_1 at 2 um square, nominal (README)
# In the column each MSB decision comes 87.5 ns after the EN pulse of the last
# decision of the previous conversion (64 ns here). That pulse leaves the comparator core in
# a state that moves CL by about 0.5 mV at the MSB decision against a core
# that never had EN (doc/model.md), so every frame of lines.sp ends on an EN
# pulse at the same distance from the next frame's read. Its decision is not
# read: lines.sp's 0.5 ns step does not integrate a latch decision.


MODEL_SOURCES = ["benches/model_tb.sv", "model/column_model.sv", "model/column_analog.sv", "rtl/sar_ctrl.sv"]
FIELD = re.compile(r"@[A-Z]+@")
# ngspice's words for a run that did not finish as written
FAILED = re.compile(r"(?im)^.*(\berror\b|aborted|singular matrix|timestep too small|no such vector).*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE_READ = re.compile(r"(?m)^\s*line_frame\s+(\d+)\s+cl\s*=\s*(\S+)\s+rl\s*=\s*(\S+)\s*$")
VOS = re.compile(r"(?m)^\s*vos_mv\s*=\s*(\S+)\s*$")
MODEL_LINE = re.compile(rf"(?m)^model conversion (\d+) count (\d+) code (\S+) vcl_mv (\S+)\s*$")
KIT_NAME = re.compile(r"\bsky130_fd_sc_hd__\w+", re.I)


class BenchError(Exception):
    pass


# ------------------------------- deck pieces -------------------------------

def fill(template, fields):
    """The template with each @FIELD@ replaced; each appears once, none may stay."""
    for name in fields:
        if template.count(name) != 1:
            raise BenchError(f"the deck holds {name} {template.count(name)} times")
        template = template.replace(name, str(fields[name]))
    left = FIELD.findall(re.sub(r"(?m)^\*.*$", "", template))
    if left:
        raise BenchError(f"fields left unfilled: {' '.join(sorted(set(left)))}")
    return template


def kit_cells(deck_texts, kit_text):
    """The kit's subcircuits that the decks name, as one text."""
    wanted = sorted({name.lower() for text in deck_texts for name in KIT_NAME.findall(text)})
    cells, inside, lines = {}, None, []
    for line in kit_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() if words[1].lower() in wanted else None
            lines = [line]
        elif inside is not None:
            lines.append(line)
            if words and words[0].lower().startswith(".ends"):
                cells[inside] = "\n".join(lines)
                inside = None
    missing = [name for name in wanted if name not in cells]
    if missing:
        raise BenchError(f"the kit's SPICE lacks {' '.join(missing)}")
    return "\n".join(cells[name] for name in wanted) + "\n"


def rows_of(count):
    """The activation rows of a count, as the column benches spread them."""
    return column_sequence.spread(count)


def frame_stimulus(frames):
    """(PWL sources of lines.sp, stop time in ns) for frames [(count, code)]."""
    def pwl(node, spans, high_first=False):
        """A source high over the spans [(from, to)] in ns (low over them if high_first)."""
        low, high = ("{vdd}", "0") if high_first else ("0", "{vdd}")
        points = [f"0 {low}"]
        for t0, t1 in spans:
            points += [f"{t0:.1f}n {low}", f"{t0 + EDGE_NS:.1f}n {high}", f"{t1:.1f}n {high}", f"{t1 + EDGE_NS:.1f}n {low}"]
        return f"V{node} {node}_s 0 PWL({' '.join(points)})"

    def frame(f, begin, end):
        return f * FRAME_NS + begin, f * FRAME_NS + end

    stop = len(frames) * FRAME_NS
    # rows, DAC and DH hold from the rows' edge to just before the next reset
    held = (ROWS_NS, FRAME_NS + 0.8)
    lines = [f"* frame {f}: count {n}, code {c}" for f, (n, c) in enumerate(frames)]
    lines.append(pwl("rstc", [frame(f, 1.0, 26.0) for f in range(len(frames))]))
    lines.append(pwl("dh", [frame(f, *held) for f in range(len(frames))], high_first=True))
    for bit in range(5):
        lines.append(pwl(f"d{bit}", [frame(f, *held) for f, (_, c) in enumerate(frames) if c >> bit & 1]))
    for row in range(16):
        lines.append(pwl(f"rwl{row}", [frame(f, *held) for f, (n, _) in enumerate(frames) if row in rows_of(n)]))
    lines.append(pwl("en", [frame(f, *EN_NS) for f in range(len(frames))]))
    return "\n".join(lines), stop


def frame_reads(frames):
    """ngspice control lines that print both lines at each frame's read time."""
    lines = []
    for f in range(len(frames)):
        t = f * FRAME_NS + READ_NS
        lines += [f"meas tran cl_{f} find v(cl) at={t:.1f}n",
                  f"meas tran rl_{f} find v(rl) at={t:.1f}n",
                  f'echo "line_frame {f} cl = $&cl_{f} rl = $&rl_{f}"']
    return "\n".join(lines)


# ------------------------------- readers -----------------------------------

def check_log(log, what):
    failed = FAILED.search(log)
    if failed:
        raise BenchError(f"{what}: ngspice: {failed[0].strip()}")


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"unreadable {what}: {word}")
    if not math.isfinite(value):
        raise BenchError(f"not a number: {what} = {word}")
    return value


def read_lines(log, frames):
    """[(count, code, V_CL, V_RL)] of each frame, from lines.sp's log."""
    check_log(log, "lines.sp")
    found = {}
    for frame, cl, rl in LINE_READ.findall(log):
        frame = int(frame)
        if frame in found:
            raise BenchError(f"lines.sp printed frame {frame} twice")
        found[frame] = (number(cl, f"V_CL of frame {frame}"), number(rl, f"V_RL of frame {frame}"))
    missing = [f for f in range(len(frames)) if f not in found]
    if missing or len(found) != len(frames):
        raise BenchError(f"lines.sp printed frames {sorted(found)}, not 0..{len(frames) - 1}")
    return [(n, c, *found[f]) for f, (n, c) in enumerate(frames)]


def fit_line(xs, ys):
    """(slope, intercept, largest |residual|) of the straight line whose largest
    |residual| is least (minimax): the model row judges the worst error.

    The half range of the residuals is convex in the slope, so a golden-section
    search between the smallest and largest slope of two points finds it; the
    intercept is then the middle of the residuals."""
    if len(xs) != len(ys) or len(set(xs)) < 2:
        raise BenchError("a straight line needs two different abscissae")
    points = list(zip(xs, ys))

    def spread(slope):
        residuals = [y - slope * x for x, y in points]
        return (max(residuals) - min(residuals)) / 2, (max(residuals) + min(residuals)) / 2

    slopes = [(y2 - y1) / (x2 - x1) for i, (x1, y1) in enumerate(points) for x2, y2 in points[i + 1:] if x2 != x1]
    low, high = min(slopes), max(slopes)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(200):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if spread(a)[0] <= spread(b)[0]:
            high = b
        else:
            low = a
    slope = (low + high) / 2
    worst, intercept = spread(slope)
    return slope, intercept, worst


def line_parameters(readings, vdd):
    """Cu/C_CL, e_CL, Cu/C_RL, e_RL (volts) and the fits' largest residuals.

    V_CL = VDD Cu/C_CL n + e_CL over the frames at code 16 (the MSB trial);
    V_RL = VDD Cu/C_RL (c - 1/2) + e_RL over the frames whose count is the code.
    """
    if not vdd > 0:
        raise BenchError(f"supply {vdd} V")
    cl = [(n, v_cl) for n, c, v_cl, _ in readings if c == 16]
    rl = [(c - 0.5, v_rl) for n, c, _, v_rl in readings if n == c]
    if len(cl) < 2 or len(rl) < 2:
        raise BenchError("too few frames to fit the lines")
    slope_cl, e_cl, res_cl = fit_line(*zip(*cl))
    slope_rl, e_rl, res_rl = fit_line(*zip(*rl))
    if not (slope_cl > 0 and slope_rl > 0):
        raise BenchError(f"a line does not rise with its count or code: {slope_cl:.4g}, {slope_rl:.4g} V a step")
    return {"cu_ccl": slope_cl / vdd, "e_cl": e_cl, "cu_crl": slope_rl / vdd, "e_rl": e_rl,
            "fit_cl": res_cl, "fit_rl": res_rl}


def read_offset(log):
    """V_os in volts from offset.sp's log."""
    check_log(log, "offset.sp")
    found = VOS.findall(log)
    if len(found) != 1:
        raise BenchError(f"offset.sp printed vos_mv {len(found)} times")
    return number(found[0], "vos_mv") / 1000


def read_model(text, counts):
    """[(code, V_CL at the MSB decision in volts)] of the model, in the counts' order."""
    found = []
    for number_, count, code, vcl in MODEL_LINE.findall(text):
        if int(number_) != len(found):
            raise BenchError(f"model conversion {number_} out of order")
        if len(found) >= len(counts) or int(count) != counts[len(found)]:
            raise BenchError(f"model conversion {number_} is of count {count}, not the sequence's")
        if not code.isdigit():
            raise BenchError(f"model conversion {number_} gave code {code}")
        found.append((int(code), number(vcl, f"model V_CL of conversion {number_}") / 1000))
    if len(found) != len(counts):
        raise BenchError(f"the model made {len(found)} conversions, not {len(counts)}")
    return found


def compare(model, transistors, counts):
    """(report lines, code mismatches, worst |V_CL model - transistors| in mV).

    A conversion missing on either side, or one whose code or column voltage
    can't be read, counts as a mismatch and fails the comparison."""
    if len(model) != len(counts) or len(transistors) != len(counts):
        raise BenchError(f"{len(model)} model and {len(transistors)} transistor conversions for {len(counts)} counts")
    lines, mismatches, worst = [], 0, None
    for count, (code_m, vcl_m), (code_t, vcl_t) in zip(counts, model, transistors):
        if code_t is None or vcl_t is None:
            raise BenchError(f"the transistor conversion of count {count} has no code or no column voltage")
        err = abs(vcl_m - vcl_t) * 1000
        worst = err if worst is None or err > worst else worst
        differ = code_m != code_t
        mismatches += differ
        lines.append(f"* count {count:2d}: model code {code_m:2d}, transistors {code_t:2d}, "
                     f"V_CL {vcl_m * 1000:8.3f} / {vcl_t * 1000:8.3f} mV, error {err:.3f} mV"
                     + ("  MISMATCH" if differ else ""))
    return lines, mismatches, worst


def own_wrong(model, counts):
    """Model codes that differ from their counts."""
    if len(model) != len(counts):
        raise BenchError(f"{len(model)} model conversions for {len(counts)} counts")
    return sum(code != count for (code, _), count in zip(model, counts))


# ------------------------------- the runs ----------------------------------

def ngspice(folder, deck, log_name):
    started = os.times()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / log_name, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    text = (folder / log_name).read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}; see {folder / log_name}")
    child = os.times()
    cpu = (child.children_user + child.children_system) - (started.children_user + started.children_system)
    return text, cpu


def kit_spice():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.exists():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def block_runs(folder, header, netlist, vdd, kit):
    """The line and offset decks; the model's parameters."""
    stimulus, stop = frame_stimulus(FRAMES)
    lines_deck = fill((BENCHES / "model_lines.sp").read_text(), {
        "@HEADER@": header, "@NETLIST@": netlist, "@CELLS@": folder / "kit_cells.spice", "@ROOT@": ROOT,
        "@STIMULUS@": stimulus, "@STOP@": f"{stop:.1f}n", "@READS@": frame_reads(FRAMES)})
    offset_deck = fill((BENCHES / "model_offset.sp").read_text(), {
        "@HEADER@": header, "@NETLIST@": netlist, "@CELLS@": folder / "kit_cells.spice"})
    (folder / "kit_cells.spice").write_text(kit_cells([lines_deck, offset_deck], kit))
    (folder / "lines.sp").write_text(lines_deck)
    (folder / "offset.sp").write_text(offset_deck)
    log, cpu_lines = ngspice(folder, "lines.sp", "lines.log")
    params = line_parameters(read_lines(log, FRAMES), vdd)
    log, cpu_offset = ngspice(folder, "offset.sp", "offset.log")
    params["v_os"] = read_offset(log)
    return params, {"lines": cpu_lines, "offset": cpu_offset}


def model_parameters(params, vdd):
    """The model's parameters (model/column_model.sv) from the fitted ones.

    The block runs give Cu/C_CL and Cu/C_RL; the model takes capacitances in
    fF, so Cu is the kit's nominal unit and each line is Cu over its ratio."""
    return {"VDD": vdd, "CU": CU_FF, "C_CL": CU_FF / params["cu_ccl"], "C_RL": CU_FF / params["cu_crl"],
            "E_CL": params["e_cl"], "E_RL": params["e_rl"], "V_OS": params["v_os"]}


def run_model(folder, params, vdd):
    """The model's conversions of COUNTS, from Icarus."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    vvp = folder / "model_tb.vvp"
    overrides = [f"-Pmodel_tb.{name}={value:.12g}" for name, value in model_parameters(params, vdd).items()]
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "model_tb", *overrides, "-o", str(vvp),
               *[str(ROOT / source) for source in MODEL_SOURCES],
               "-l", str(kit / "primitives.v"), "-l", str(kit / "sky130_fd_sc_hd.v")]
    compile_ = subprocess.run(command, capture_output=True, text=True)
    (folder / "model_compile.log").write_text(" ".join(command) + "\n" + compile_.stdout + compile_.stderr)
    if compile_.returncode != 0 or not vvp.exists():
        raise BenchError(f"iverilog failed; see {folder / 'model_compile.log'}")
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "model_tb: done" not in done.stdout:
        raise BenchError(f"the model's run failed; see {folder / 'model.log'}")
    return read_model(done.stdout, COUNTS)


def column_deck(folder, header, netlist):
    """The transistor column: column.sp's comparator, column_body.sp with its own stimulus."""
    top = (BENCHES / "column.sp").read_text()
    body = (BENCHES / "column_body.sp").read_text()
    if top.count(".include column_body.sp") != 1:
        raise BenchError("benches/column.sp no longer includes column_body.sp once")
    if body.count(".include column_stimulus.sp") != 1:
        raise BenchError("benches/column_body.sp no longer includes column_stimulus.sp once")
    comparator = top.split(".include column_body.sp")[0]
    comparator = "\n".join(line for line in comparator.splitlines()[1:])

    def resolve(match):
        name = match.group(1)
        if name == "column_stimulus.sp":
            return ".include " + str(folder / "model_stimulus.sp")
        return ".include " + str((BENCHES / name).resolve())

    body = re.sub(r"(?m)^\.include\s+(\S+)\s*$", resolve, body).replace("$ROOT", str(ROOT))
    sequence = [("convert", [column_sequence.mask(rows_of(count)) for count in COUNTS])]
    (folder / "model_stimulus.sp").write_text(column_sequence.stimulus(
        sequence, "model_stimulus  counts 0 to 16 once, weights set by .ic (benches/model.py)"))
    weights = ["* weights all 1: the column bench judges the write path; this run converts",
               ".ic " + " ".join(f"v(xcolumn.xarray.xcell{row}.qb)=0" for row in range(16))]
    return "\n".join([
        "* model_column  the transistor column, counts 0 to 16 once (benches/model.py)",
        f"* from benches/column.sp and benches/column_body.sp, corner {os.environ.get('SIGNOFF_CORNER', '?')}",
        f".include {header}", f".include {netlist}", f".include {folder / 'kit_cells.spice'}",
        comparator, *weights, body])


def run_column(folder, header, netlist, kit):
    """[(code, V_CL at the MSB decision)] of the transistor column."""
    sub = folder / "column"
    sub.mkdir(exist_ok=True)
    deck = column_deck(sub, header, netlist)
    (sub / "kit_cells.spice").write_text(kit_cells([deck, (ROOT / "column/column.sp").read_text()], kit))
    (sub / "column.sp").write_text(deck)
    log, cpu = ngspice(sub, "column.sp", "column.log")
    check_log(log, "column.sp")
    try:
        found = codes.conversions(codes.read_table(sub / "column_codes.txt"))
    except codes.TableError as error:
        raise BenchError(f"column: {error}")
    return found, cpu


def main(argv):
    own = argv[1:] == ["--own"]
    if argv[1:] not in ([], ["--own"]):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{' '.join(missing)} not set; signoff runs this bench")
        folder, header, netlist = (Path(os.environ[name]) for name in names[:3])
        for path in (header, netlist):
            if not path.exists():
                raise BenchError(f"{path} is missing")
        vdd = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
        kit = kit_spice()
        params, cpu = block_runs(folder, header, netlist, vdd, kit)
        model = run_model(folder, params, vdd)
        if not own:
            transistors, cpu["column"] = run_column(folder, header, netlist, kit)
            lines, mismatches, worst = compare(model, transistors, COUNTS)
    except (OSError, BenchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"* block runs: lines {cpu['lines']:.1f} s, offset {cpu['offset']:.1f} s of CPU"
          + (f", column {cpu['column']:.1f} s" if "column" in cpu else ""))
    print(f"cu_ccl = {params['cu_ccl']:.6g}")
    print(f"e_cl_mv = {1000 * params['e_cl']:.4f}")
    print(f"cu_crl = {params['cu_crl']:.6g}")
    print(f"e_rl_mv = {1000 * params['e_rl']:.4f}")
    print(f"v_os_mv = {1000 * params['v_os']:.4f}")
    print(f"fit_cl_mv = {1000 * params['fit_cl']:.4f}")
    print(f"fit_rl_mv = {1000 * params['fit_rl']:.4f}")
    for count, (code, vcl) in zip(COUNTS, model):
        print(f"* model count {count:2d}: code {code:2d}, V_CL {1000 * vcl:.3f} mV")
    if own:
        print(f"model_wrong_codes = {own_wrong(model, COUNTS)}")
    else:
        print("\n".join(lines))
        print(f"code_mismatches = {mismatches}")
        print(f"vcol_err_mv = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
