#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise  command bench: the comparator core's input-referred noise
# ---------------------------------------------------------------------------
"""Run the noise decks on the comparator core as configured, once a corner, in
$SIGNOFF_DIR.

1. Reads comparator_core from $SIGNOFF_NETLIST: one flat subcircuit when the
   core is drawn and extracted; preamp, preamp2, eq_latch, sr_stage and
   eq_pulse instances as a schematic. Flattens it: each instance's devices come up with their path in
   front (XMINP in xpre is xxpre_xminp), its inner nets likewise (TAIL in xpre
   is xpre_tail), as the extraction names the labelled inner nets.
2. Copies it as comparator_core_eqports with EQ and EQB (nets of the core,
   driven by eq_pulse) as undriven ports, by tools/undriven_ports.py, and writes it to noise_core.spice with the bias
   cell's schematic (build/xschem/bias.spice, which the netlist of a command
   bench does not hold; the bias cell has no layout).
3. Fills each deck's @HEADER@, @NETLIST@ and @CORE@ and runs ngspice with one
   thread: benches/noise.sp as run.sp (run.log), the .noise estimate, and
   benches/noise_gain.sp as gain.sp (gain.log), the transient of the gain at
   the decision.
4. Prints the figure, its two parts, both gains and each device group's share
   (benches/noise_shares.py, benches/noise_gain.py):

       gain_lp_ln = 0.527639
       gain_decision = 3.45588
       tau_regeneration_ps = 174.7
       eq_fall_ps = 53.77
       noise_mv_rms = 0.226337
       ...

A failed run, an ngspice error, a missing or unreadable output, or shares
that do not add up print no figure and exit 1.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import noise_gain  # noqa: E402
import noise_shares  # noqa: E402
import undriven_ports  # noqa: E402

CORE = "comparator_core"
COPY = "comparator_core_eqports"
# the copy's ports, in the order of the deck's xcore line
COPY_PORTS = ["INP", "INN", "VBP", "EN", "LP", "LN", "EQ", "DOUT", "DOUTB", "VDD", "VSS", noise_shares.EQB]
BIAS = ROOT / "build" / "xschem" / "bias.spice"
# each deck and the name it runs under
DECKS = {"run": ROOT / "benches" / "noise.sp", "gain": ROOT / "benches" / "noise_gain.sp"}
FIELDS = ("@HEADER@", "@NETLIST@", "@CORE@")
# ngspice's words for a run that did not finish as written
FAILED = re.compile(r"(?im)^.*(\berror\b|aborted|singular matrix|timestep too small|no such vector).*$")
# the parameter part of an element line: name=value, a value quoted or braced
WORD = re.compile(r"""\S+?=(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S*)|\S+""")
# terminals of the elements that a flat copy may hold, by their first letter
TERMINALS = {"c": 2, "r": 2, "l": 2, "d": 2, "m": 4}


class BenchError(Exception):
    pass


# ------------------------------- flattening --------------------------------

def read_subckts(text):
    """{name: (ports, element lines)} of every subcircuit in a netlist."""
    text = re.sub(r"\n\+", " ", text)
    cells, inside = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            if inside is not None:
                raise BenchError(f".subckt {words[1]} inside .subckt {inside}")
            if len(words) < 2 or any("=" in word for word in words[2:]):
                raise BenchError(f"a subcircuit with parameters can't be flattened: {line.strip()}")
            inside = words[1].lower()
            if inside in cells:
                raise BenchError(f".subckt {inside} twice")
            cells[inside] = ([word for word in words[2:]], [])
        elif first.startswith(".ends"):
            if inside is None:
                raise BenchError(".ends outside a subcircuit")
            inside = None
        elif inside is not None:
            if first.startswith("."):
                raise BenchError(f"a card in .subckt {inside} can't be flattened: {line.strip()}")
            cells[inside][1].append(line.strip())
    if inside is not None:
        raise BenchError(f".subckt {inside} has no .ends")
    return cells


def split_element(line):
    """(name, terminals, model or value words, parameter words) of one element line."""
    words = WORD.findall(line)
    plain = [word for word in words if "=" not in word]
    params = [word for word in words if "=" in word]
    letter = plain[0][0].lower()
    if letter == "x":
        if len(plain) < 3:
            raise BenchError(f"an instance without terminals: {line}")
        return plain[0], plain[1:-1], plain[-1:], params
    if letter not in TERMINALS or len(plain) < TERMINALS[letter] + 1:
        raise BenchError(f"an element that the flat copy can't hold: {line}")
    count = TERMINALS[letter]
    return plain[0], plain[1:count + 1], plain[count + 1:], params


def flatten(cells, name):
    """The flat text of subcircuit name: instances of the file's subcircuits expanded."""
    if name not in cells:
        raise BenchError(f"the netlist holds no .subckt {name}")
    ports, _ = cells[name]

    def expand(cell, path, nets, stack):
        lines = []
        for line in cells[cell][1]:
            element, terminals, rest, params = split_element(line)
            outer = [nets.get(node.upper(), node if not path else f"{path}_{node}".lower())
                     if node != "0" else "0" for node in terminals]
            inner = rest[0].lower() if element[0] in "xX" else None
            if inner in cells:
                if inner in stack:
                    raise BenchError(f".subckt {inner} instantiates itself")
                if params:
                    raise BenchError(f"an instance with parameters can't be flattened: {line}")
                inner_ports = cells[inner][0]
                if len(inner_ports) != len(outer):
                    raise BenchError(f"{element} has {len(outer)} terminals, .subckt {inner} {len(inner_ports)} ports")
                step = f"{path}_{element}".lower() if path else element.lower()
                mapping = {port.upper(): node for port, node in zip(inner_ports, outer)}
                lines += expand(inner, step, mapping, stack | {inner})
            else:
                flat = f"{element[0]}{path}_{element}".lower() if path else element
                lines.append(" ".join([flat, *outer, *rest, *params]))
        return lines

    body = expand(name, "", {port.upper(): port for port in ports}, {name})
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]) + "\n"


def core_copy(netlist_text):
    """(text of comparator_core_eqports, names of the devices taken out)."""
    flat = flatten(read_subckts(netlist_text), CORE)
    try:
        copy, removed, _ = undriven_ports.undriven(flat, COPY, ["EQ", noise_shares.EQB])
    except undriven_ports.CellError as error:
        raise BenchError(f"{CORE}: {error}")
    head = copy.splitlines()[0].split()
    if [port.upper() for port in head[2:]] != [port.upper() for port in COPY_PORTS]:
        raise BenchError(f"{COPY} has ports {' '.join(head[2:])}, the deck expects {' '.join(COPY_PORTS)}")
    return copy, removed


def bias_cell(path=BIAS):
    """The bias cell's schematic as a plain subcircuit."""
    if not path.exists():
        raise BenchError(f"{path} is missing (make netlists)")
    try:
        name, ports, body = undriven_ports.read_cell(path.read_text())
    except undriven_ports.CellError as error:
        raise BenchError(f"{path}: {error}")
    if name != "bias":
        raise BenchError(f"{path} holds .subckt {name}, not bias")
    body = [" ".join(line.split()) for line in body]
    return "\n".join([f".subckt bias {' '.join(ports)}", *body, ".ends bias"]) + "\n"


def fill(template, header, netlist, core, name="noise.sp"):
    """A deck's text with its three fields filled, each exactly once."""
    for field in FIELDS:
        if template.count(field) != 1:
            raise BenchError(f"{name} holds {field} {template.count(field)} times")
    deck = template.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist)).replace("@CORE@", str(core))
    if "@" in re.sub(r"(?m)^\*.*$", "", deck):
        raise BenchError(f"a field of {name} is left unfilled")
    return deck


# ------------------------------- the run -----------------------------------

def check_log(log, name):
    """An ngspice log with an error line fails."""
    failed = FAILED.search(log)
    if failed:
        raise BenchError(f"ngspice, {name}: {failed[0].strip()}")


def run(folder, header, netlist):
    netlist_text = Path(netlist).read_text()
    copy, removed = core_copy(netlist_text)
    core = folder / "noise_core.spice"
    core.write_text("\n".join([
        f"* {COPY}: {CORE} from {netlist}, flattened, with EQ and {noise_shares.EQB} as undriven",
        "* ports (benches/noise.py, tools/undriven_ports.py); taken out: " + " ".join(removed),
        "* bias: the bias cell's schematic, " + str(BIAS.relative_to(ROOT)),
        "", bias_cell(), copy]))
    # outputs of an earlier run in the folder would stand in for a failed deck's
    for name in [*noise_shares.FILES.values(), noise_gain.RECORD]:
        (folder / name).unlink(missing_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    for name, template in DECKS.items():
        (folder / f"{name}.sp").write_text(fill(template.read_text(), header, netlist, core, template.name))
        with open(folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, env=env)
        if done.returncode != 0:
            raise BenchError(f"ngspice exited with {done.returncode}; see {folder / (name + '.log')}")
        check_log((folder / f"{name}.log").read_text(), f"{name}.log")
    return noise_shares.report(folder)


def main():
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{' '.join(missing)} not set; signoff runs this bench")
        folder, header, netlist = (Path(os.environ[name]) for name in names)
        for path in (header, netlist):
            if not path.exists():
                raise BenchError(f"{path} is missing")
        lines = run(folder, header, netlist)
    except (OSError, BenchError, noise_shares.SharesError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
