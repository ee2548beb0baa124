#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  the datasheet's metastable-line plots from the recorded CSVs
# ---------------------------------------------------------------------------
"""Small PNG plots of the metastable-line records.

Reads doc/metastable_points.csv, doc/metastable_lines.csv and
doc/metastable_offset.csv (written by tools/metastable.py record) and writes

    metastable_lines.png   each latch's turning points and fitted line at
                           10/20 fF, the bisector, and both start points, in
                           the state plane and with LN - LP magnified
    metastable_offset.png  offset at the latch's inputs against the load ratio
                           LN/LP for both latches, bounds drawn as arrows

and, with --transfer, from doc/transfer.csv (tools/transfer_table.py):

    transfer.png           code against count at each corner, and the column
                           voltage at the MSB decision against count

The machine has no plotting package for Python, so the plots are written here
in ImageMagick's vector drawing language (MVG) and drawn into PNG by `magick`.

    python3 tools/plots.py --doc doc --label "make metastable, 2026-12-26"
    python3 tools/plots.py --doc doc --transfer --label "signoff run ..., bench column"
"""

import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

COLOURS = {"eq_latch": "#1f5fbf", "eq_latch_rail": "#c0392b"}
NAMES = {"eq_latch": "eq_latch (equalized)", "eq_latch_rail": "eq_latch_rail (rail precharge)"}
FONT = "'DejaVu-Sans'"


class PlotError(Exception):
    pass


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    rows = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    table = list(csv.DictReader(rows))
    if not table:
        raise PlotError(f"{path}: no rows")
    return table


# --------------------------------- drawing ---------------------------------

def _quote(text):
    return "'" + text.replace("\\", "").replace("'", "\\'") + "'"


class Panel:
    """One pair of axes, drawn in ImageMagick's vector language (MVG)."""

    def __init__(self, left, top, width, height, xlim, ylim, xlog=False):
        self.left, self.top, self.width, self.height = left, top, width, height
        self.xlim, self.ylim, self.xlog = xlim, ylim, xlog
        self.items = []

    def x(self, value):
        low, high = self.xlim
        if self.xlog:
            value, low, high = math.log(value), math.log(low), math.log(high)
        return self.left + (value - low) / (high - low) * self.width

    def y(self, value):
        low, high = self.ylim
        return self.top + self.height - (value - low) / (high - low) * self.height

    def _stroke(self, colour, width, dash=None, fill="none"):
        out = ["push graphic-context", f"stroke '{colour}'", f"stroke-width {width}", f"fill '{fill}'"]
        if dash:
            out.append(f"stroke-dasharray {dash}")
        return out

    def _text(self, x, y, words, colour="black", anchor="start", size=12, angle=0):
        out = ["push graphic-context", f"font {FONT}", f"font-size {size}", f"fill '{colour}'",
               "stroke none", f"text-anchor {anchor}", f"translate {x:.1f},{y:.1f}"]
        if angle:
            out.append(f"rotate {angle}")
        out += [f"text 0,0 {_quote(words)}", "pop graphic-context"]
        return out

    def frame(self, xticks, yticks, xlabel, ylabel, title):
        right, bottom = self.left + self.width, self.top + self.height
        out = self._stroke("#dddddd", 1)
        for value, _ in xticks:
            out.append(f"line {self.x(value):.1f},{self.top} {self.x(value):.1f},{bottom}")
        for value, _ in yticks:
            out.append(f"line {self.left},{self.y(value):.1f} {right},{self.y(value):.1f}")
        out.append("pop graphic-context")
        out += self._stroke("black", 1)
        out += [f"rectangle {self.left},{self.top} {right},{bottom}", "pop graphic-context"]
        for value, text in xticks:
            out += self._text(self.x(value), bottom + 16, text, anchor="middle")
        for value, text in yticks:
            out += self._text(self.left - 6, self.y(value) + 4, text, anchor="end")
        out += self._text(self.left + self.width / 2, bottom + 36, xlabel, anchor="middle", size=13)
        out += self._text(self.left - 44, self.top + self.height / 2, ylabel, anchor="middle",
                          size=13, angle=-90)
        out += self._text(self.left + self.width / 2, self.top - 10, title, anchor="middle", size=13)
        self.items = out + self.items

    def polyline(self, points, colour, width=2, dash=None):
        path = " ".join(f"{self.x(a):.1f},{self.y(b):.1f}" for a, b in points)
        self.items += self._stroke(colour, width, dash) + [f"polyline {path}", "pop graphic-context"]

    def marker(self, a, b, colour, shape="circle", size=4, filled=True):
        x, y = self.x(a), self.y(b)
        out = self._stroke(colour, 1.5, fill=colour if filled else "white")
        if shape == "circle":
            out.append(f"circle {x:.1f},{y:.1f} {x + size:.1f},{y:.1f}")
        elif shape == "square":
            out.append(f"rectangle {x - size:.1f},{y - size:.1f} {x + size:.1f},{y + size:.1f}")
        elif shape in ("up", "down"):
            tip = -1.6 * size if shape == "up" else 1.6 * size
            out.append(f"polygon {x - size:.1f},{y:.1f} {x + size:.1f},{y:.1f} {x:.1f},{y + tip:.1f}")
        self.items += out + ["pop graphic-context"]

    def text(self, a, b, words, colour="black", anchor="start", size=12, dx=0, dy=0):
        self.items += self._text(self.x(a) + dx, self.y(b) + dy, words, colour, anchor, size)


def picture(width, height, panels, footer):
    body = [f"viewbox 0 0 {width} {height}"]
    for panel in panels:
        body += panel.items
    body += panels[0]._text(8, height - 8, footer, "#444444", size=11)
    return width, height, "\n".join(body) + "\n"


def write_png(drawing, path):
    width, height, mvg = drawing
    command = ["magick", "-size", f"{width}x{height}", "xc:white", "-draw", mvg,
               "-strip", "-depth", "8", "-colors", "64", str(path)]
    try:
        subprocess.run(command, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"magick could not write {path}: {error}") from error


# ---------------------------------- plots ----------------------------------

def lines_plot(points, lines, label):
    """Left, the state plane; right, the same with LN - LP magnified."""
    plane = Panel(70, 40, 400, 400, (0, 1.86), (0, 1.86))
    ticks = [(v / 10, f"{v / 10:.1f}") for v in range(0, 19, 3)]
    plane.frame(ticks, ticks, "LP at the start (V)", "LN at the start (V)",
                "State plane, loads LP/LN 10/20 fF")
    plane.polyline([(0, 0), (1.8, 1.8)], "#888888", width=1, dash="5 4")
    plane.text(1.3, 1.45, "LP = LN", "#666666", size=11)
    turns = {}
    for line in lines:
        cell = line["latch"]
        turns[cell] = [(float(p["lp_v"]), float(p["ln_v"])) for p in points if p["latch"] == cell]
        if not turns[cell]:
            raise PlotError(f"no turning points of {cell}")
    spread = [1000 * (b - a) for cell in turns for a, b in turns[cell]]
    spread += [1000 * (float(l["start_ln_v"]) - float(l["start_lp_v"])) for l in lines]
    low = _nice(max(10.0, -min(spread) * 1.15))
    high = _nice(max(5.0, max(spread) * 1.3)) if max(spread) > 0 else low / 5
    zoom = Panel(560, 40, 400, 400, (0, 1.86), (-low, high))
    yticks = [(v, f"{v:g}") for v in _ticks(-low, high)]
    zoom.frame(ticks, yticks, "LP at the start (V)", "LN - LP at the start (mV)",
               "The same, LN - LP magnified")
    zoom.polyline([(0, 0), (1.8, 0)], "#888888", width=1, dash="5 4")
    legend = high - (high + low) * 0.05
    for line in lines:
        cell = line["latch"]
        colour = COLOURS[cell]
        slope, intercept = float(line["slope"]), float(line["intercept_v"])
        dash = None if cell == "eq_latch" else "8 4"
        ends = (0.0, 1.8)
        plane.polyline([(x, slope * x + intercept) for x in ends], colour, width=1.5, dash=dash)
        zoom.polyline([(x, 1000 * ((slope - 1) * x + intercept)) for x in ends], colour, width=1.5, dash=dash)
        start = (float(line["start_lp_v"]), float(line["start_ln_v"]))
        shape = "square" if cell == "eq_latch_rail" else "circle"
        for a, b in turns[cell]:
            plane.marker(a, b, colour, size=3, filled=False)
            zoom.marker(a, 1000 * (b - a), colour, size=3, filled=False)
        plane.marker(*start, colour, shape, size=6)
        zoom.marker(start[0], 1000 * (start[1] - start[0]), colour, shape, size=6)
        zoom.text(0.05, legend, f"{NAMES[cell]}: LN = {slope:.3f} LP {intercept:+.3f} V", colour, size=11)
        zoom.text(0.05, legend - (high + low) * 0.045,
                  f"start {start[0]:.3f}, {start[1]:.3f} V: {float(line['start_above_turns_mv']):+.1f} mV "
                  "from the separatrix", colour, size=11)
        legend -= (high + low) * 0.11
    zoom.text(0.05, legend, "open: turning points; filled: the starts", "#444444", size=11)
    zoom.text(0.05, legend - (high + low) * 0.045, "lines fitted within "
              f"{float(lines[0]['window_v']):g} V of their crossing with LP = LN", "#444444", size=11)
    return picture(1000, 500, [plane, zoom], f"schematic, tt; {label}")


def _ticks(low, high):
    step = _nice((high - low) / 6)
    first = math.ceil(low / step)
    return [k * step for k in range(first, int(math.floor(high / step)) + 1)]


def offset_plot(offsets, label):
    ratios = (1 / 3, 3.0)
    ticks = [(1 / 3, "1/3"), (0.5, "1/2"), (1, "1"), (2, "2"), (3, "3")]
    panels = []
    for index, cell in enumerate(("eq_latch_rail", "eq_latch")):
        rows = [r for r in offsets if r["latch"] == cell]
        if len(rows) != 5:
            raise PlotError(f"{cell}: {len(rows)} offset rows, not 5")
        found = [abs(float(r["offset_mv"])) for r in rows if r["state"] == "found"]
        bound = [abs(float(r["offset_mv"])) for r in rows if r["state"] in ("above", "below")]
        top = max(found + bound + [0.5]) * 1.25
        span = _nice(top)
        panel = Panel(80 + index * 330, 40, 240, 300, ratios, (-span, span), xlog=True)
        yticks = [(v * span / 2, f"{v * span / 2:g}") for v in (-2, -1, 0, 1, 2)]
        panel.frame(ticks, yticks, "load ratio LN/LP", "offset at OP - ON (mV)", NAMES[cell])
        colour = COLOURS[cell]
        points = []
        for r in sorted(rows, key=lambda r: float(r["ratio_cn_cp"])):
            ratio, value, state = float(r["ratio_cn_cp"]), float(r["offset_mv"]), r["state"]
            if state == "found":
                points.append((ratio, value))
                panel.marker(ratio, value, colour, "circle", size=4)
            elif state in ("above", "below"):
                panel.marker(ratio, value, colour, "up" if state == "above" else "down", size=6)
                panel.text(ratio, value, f"beyond {value:+.0f}", colour, "middle", size=10,
                           dy=18 if state == "above" else -14)
            else:
                panel.text(ratio, 0, "undecided", colour, "middle", size=10)
        if len(points) > 1:
            panel.polyline(points, colour, width=1.5)
        panels.append(panel)
    return picture(660, 420, panels, f"schematic, tt; {label}")


CORNER_COLOURS = {"tt": "#222222", "ss_cold": "#1f5fbf", "ff_hot": "#c0392b",
                  "sf_cold": "#27ae60", "fs_cold": "#8e44ad"}


def transfer_plot(rows, label):
    """Left, code against count at each corner; right, V_CL at the MSB decision."""
    corners = []
    for r in rows:
        if r["corner"] not in corners:
            corners.append(r["corner"])
    unknown = [c for c in corners if c not in CORNER_COLOURS]
    if unknown:
        raise PlotError(f"no colour for corner {unknown[0]}")
    codes = Panel(70, 40, 380, 380, (-0.5, 16.5), (-0.5, 16.5))
    ticks = [(v, str(v)) for v in range(0, 17, 4)]
    codes.frame(ticks, ticks, "count", "code", "Code against count")
    codes.polyline([(0, 0), (16, 16)], "#bbbbbb", width=1, dash="5 4")
    volts = Panel(540, 40, 380, 380, (-0.5, 16.5), (-50, 700))
    volts.frame(ticks, [(v, str(v)) for v in range(0, 701, 100)], "count",
                "V(CL) at the MSB decision (mV)", "Column line against count")
    for index, corner in enumerate(corners):
        colour = CORNER_COLOURS[corner]
        shift = (index - (len(corners) - 1) / 2) * 0.12
        mine = [r for r in rows if r["corner"] == corner]
        for r in mine:
            count = int(r["count"])
            if r["code"] == "":
                codes.text(count + shift, count, "?", colour, "middle", size=12)
            else:
                codes.marker(count + shift, int(r["code"]), colour, size=3)
            if r["vcol_mv"] != "":
                volts.marker(count + shift, float(r["vcol_mv"]), colour, size=3)
        codes.text(0.3, 15.5 - 1.1 * index, corner, colour, size=11)
        wrong = sum(1 for r in mine if r["code"] != r["count"])
        volts.text(0.3, 650 - 40 * index, f"{corner}: {len(mine)} conversions, {wrong} wrong", colour, size=11)
    return picture(960, 480, [codes, volts], label)


def _nice(value):
    """The smallest of 1, 2 and 5 times a power of ten at or above value."""
    return min(step * 10 ** power for step in (1, 2, 5) for power in range(-3, 6)
               if step * 10 ** power >= value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--label", required=True, help="the run that made the records")
    parser.add_argument("--transfer", action="store_true", help="plot doc/transfer.csv only")
    args = parser.parse_args(argv)
    doc = Path(args.doc)
    if args.transfer:
        try:
            write_png(transfer_plot(read_csv(doc / "transfer.csv"), args.label), doc / "transfer.png")
        except (PlotError, KeyError, ValueError) as error:
            print(f"plots.py: {error}", file=sys.stderr)
            return 1
        print(f"{doc / 'transfer.png'} written")
        return 0
    try:
        points = read_csv(doc / "metastable_points.csv")
        lines = read_csv(doc / "metastable_lines.csv")
        offsets = read_csv(doc / "metastable_offset.csv")
        write_png(lines_plot(points, lines, args.label), doc / "metastable_lines.png")
        write_png(offset_plot(offsets, args.label), doc / "metastable_offset.png")
    except (PlotError, KeyError, ValueError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    print(f"{doc / 'metastable_lines.png'}, {doc / 'metastable_offset.png'} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
