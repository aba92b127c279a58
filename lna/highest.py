# ==========================================================================
# highest.py    input level at which M1's gate peaks at 1.32 V
# ==========================================================================
"""Level at which M1's gate peaks at 1.32 V, and the table of every run.

    python3 -m lna.highest level PEAKS
    python3 -m lna.highest table RST "make highest" COMMIT DATE RUNS ...
"""

import argparse
import sys
from pathlib import Path

import numpy

from lna.measure import MeasureError, in_run_folder, print_figures, run_figures

# highest gate voltage of sg13_lv
LIMIT_V = 1.32

CORNERS = {
    "ss_hot":  "ss, 1.08 V, 85 C, res, cap and hbt wcs",
    "ff_cold": "ff, 1.32 V, -40 C, res, cap and hbt bcs",
}
RANGES = ("high", "low", "third")

# range pins of each range; lg2 selects the third range whatever lg is
PINS = {(0.0, 0.0): "high", (1.0, 0.0): "low", (0.0, 1.0): "third", (1.0, 1.0): "third"}
HEADER = ["level_dbm", "peak_v", "mean_v"]


# --------------------------------------------------------------------------
# one run
# --------------------------------------------------------------------------

def read_peaks(path):
    """(level in dBm, peak in V, mean in V) of each step, as the deck wrote them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != HEADER:
        raise MeasureError(f"{path} does not begin with '{' '.join(HEADER)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            level, peak, mean = (float(word) for word in line.split())
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if not numpy.all(numpy.isfinite([level, peak, mean])):
            raise MeasureError(f"{path}:{number}: not a number")
        # the deck writes -1 where its measure failed
        if peak <= 0 or mean <= 0:
            raise MeasureError(f"{path}:{number}: the step at {level:g} dBm was not measured")
        rows.append((level, peak, mean))

    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two steps")
    levels, peaks, means = numpy.array(rows).T
    if numpy.any(numpy.diff(levels) <= 0):
        raise MeasureError(f"{path}: the levels do not rise")
    return levels, peaks, means


def first_above(peaks, limit=LIMIT_V):
    """Index of the first step whose peak reaches the limit, never the lowest."""
    above = numpy.flatnonzero(peaks >= limit)
    if above.size == 0:
        raise MeasureError(f"the peak never reaches {limit:g} V (highest {peaks.max():.4f} V)")
    if above[0] == 0:
        raise MeasureError(f"the peak is {peaks[0]:.4f} V already at the lowest step")
    return above[0]


def crossing_dbm(levels, peaks, limit=LIMIT_V):
    """Level at which the peak reaches the limit, interpolated from the step below."""
    upper = first_above(peaks, limit)
    lower = upper - 1
    slope = (peaks[upper] - peaks[lower]) / (levels[upper] - levels[lower])
    return levels[lower] + (limit - peaks[lower]) / slope


def level_figures(path):
    levels, peaks, means = read_peaks(path)
    return {
        "highest_dbm":   crossing_dbm(levels, peaks),
        "peak_lowest_v": peaks[0],
        "lowest_dbm":    levels[0],
        # Rb restores the gate's mean only over about 44 ns, so a short hold
        # leaves it low and the peak with it. This is how far it fell.
        "gate_sag_v":    means[0] - means[first_above(peaks)],
    }


# --------------------------------------------------------------------------
# table of every run
# --------------------------------------------------------------------------

def corner_of(folder):
    """The corner whose name starts the run folder's name (longest first)."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if folder.name == corner or folder.name.startswith(corner + "_"):
            return corner
    return None


def result(folder):
    """(corner, range, figures) of one run folder."""
    figures = run_figures(folder)
    missing = [name for name in ("low_gain", "third", "highest_dbm", "peak_lowest_v", "lowest_dbm")
               if name not in figures]
    if missing:
        raise MeasureError(f"{folder} printed no {', '.join(missing)}")
    pins = (figures["low_gain"], figures["third"])
    if pins not in PINS:
        raise MeasureError(f"{folder}: low_gain = {pins[0]:g} and third = {pins[1]:g} name no range")
    return corner_of(folder), PINS[pins], figures


def results(runs):
    """{(corner, range): figures} below these sim folders, every corner and range once."""
    found = {}
    for root in runs:
        bench = Path(root) / "spec" / "highest"
        if not bench.is_dir():
            raise MeasureError(f"no run of highest in {root}")
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner, name, figures = result(folder)
            if corner is None:
                continue
            if (corner, name) in found:
                raise MeasureError(f"{corner} {name} was run more than once")
            found[(corner, name)] = figures
    absent = [f"{corner} {name}" for name in RANGES for corner in CORNERS if (corner, name) not in found]
    if absent:
        raise MeasureError(f"no run of {', '.join(absent)}")
    return found


def table(found, run, commit, date):
    lines = [
        "====================================================",
        "lna2g4: the input at which M1's gate peaks at 1.32 V",
        "====================================================",
        "",
        "The bench ``highest`` was run once with both blocks extracted and the",
        f"chip's pad at rfin by ``{run}`` on commit {commit} ({date}), in every",
        "range at the corners below. Its tone rises in steps of 1 dB of",
        "available power from a 50 ohm source through the pad, and M1's peak",
        "gate voltage is read in each step. The",
        f"level given is the input at which that peak reaches {LIMIT_V:g} V,",
        "interpolated between steps. It is not a rating for the IP, because the",
        f"cascode, steering and follower devices exceed {LIMIT_V:g} V between their",
        "terminals at far lower inputs, which this bench does not read",
        "(datasheet section 7.6). This file was typed from those runs by",
        "``lna/highest.py``.",
        "",
        "The corners are listed below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Conditions",
    ]
    for corner, words in CORNERS.items():
        lines += [f"   * - {corner}", f"     - {words}"]

    lines += ["", "That input is given below for each range at each corner, with the lower",
              "of the two.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Range"]
    lines += [f"     - {corner} (dBm)" for corner in CORNERS]
    lines += ["     - Lower of the two (dBm)"]
    for name in RANGES:
        levels = [found[(corner, name)]["highest_dbm"] for corner in CORNERS]
        lines.append(f"   * - {name}")
        lines += [f"     - {level:.1f}" for level in levels]
        lines.append(f"     - {min(levels):.1f}")

    lowest = {found[key]["lowest_dbm"] for key in found}
    start = f"{lowest.pop():g} dBm" if len(lowest) == 1 else "the lowest step"
    lines += ["", f"M1's peak gate voltage at {start} is given below.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Range"]
    lines += [f"     - {corner} (V)" for corner in CORNERS]
    for name in RANGES:
        lines.append(f"   * - {name}")
        lines += [f"     - {found[(corner, name)]['peak_lowest_v']:.3f}" for corner in CORNERS]
    lines.append("")
    return "\n".join(lines)


# --------------------------------------------------------------------------
# command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="lna.highest")
    commands = parser.add_subparsers(dest="command", required=True)
    level = commands.add_parser("level")
    level.add_argument("peaks")
    summary = commands.add_parser("table")
    summary.add_argument("rst")
    summary.add_argument("run")
    summary.add_argument("commit")
    summary.add_argument("date")
    summary.add_argument("runs", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "level":
            figures = level_figures(in_run_folder(arguments.peaks))
        else:
            found = results([Path(folder) for folder in arguments.runs])
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 2

    if arguments.command == "table":
        Path(arguments.rst).write_text(table(found, arguments.run, arguments.commit, arguments.date))
        for (corner, name), figures in sorted(found.items()):
            print(f"{corner:<8} {name:<5} {figures['highest_dbm']:6.2f} dBm  {figures['peak_lowest_v']:.3f} V")
        print(f"highest: wrote {arguments.rst}, {len(found)} runs")
        return 0

    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
