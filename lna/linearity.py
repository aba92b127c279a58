# ==========================================================================
# linearity.py    compression and blocker points of lna2g4
# ==========================================================================
"""Gain of the wanted tone in one transient, and the table of every point.

    python3 -m lna.linearity gain TABLE --wanted 2.44e9 [--blocker 2.52e9] --start 20e-9 --stop 70e-9
    python3 -m lna.linearity points CSV "make linearity" RUNS ...
"""

import argparse
import csv
import math
import sys
from pathlib import Path

from lna.measure import (MeasureError, dbm, in_run_folder, print_figures, read_table, run_figures,
                         tone_amplitude, transducer_gain_db)
from lna.model import available_dbm, emf_amplitude
CURVES = {"compress": "compression", "desense": "desense"}
RANGES = ("high", "low", "third")

# range pins of each range; lg2 selects the third range whatever lg is
PINS = {(0.0, 0.0): "high", (1.0, 0.0): "low", (0.0, 1.0): "third", (1.0, 1.0): "third"}

# swept parameter of each deck, and the figure of post that reads it back
SWEPT = {
    "compress": ("tone_dbm",    "wanted_in_dbm"),
    "desense":  ("blocker_dbm", "blocker_in_dbm"),
}

# a level read back from the source must agree with the deck's parameter
LEVEL_TOLERANCE_DB = 0.05


# --------------------------------------------------------------------------
# one transient
# --------------------------------------------------------------------------

def tone_figures(time, out, emf, wanted, blocker, start, stop):
    """Transducer gain of the wanted tone, with the tone powers at source and load."""
    wanted_emf = tone_amplitude(time, emf, wanted, start, stop)
    wanted_out = tone_amplitude(time, out, wanted, start, stop)
    figures = {
        "gain_db":        transducer_gain_db(wanted_out, wanted_emf),
        "wanted_in_dbm":  available_dbm(wanted_emf),
        "wanted_out_dbm": dbm(wanted_out),
    }
    if blocker:
        blocker_emf = tone_amplitude(time, emf, blocker, start, stop)
        figures["blocker_in_dbm"] = available_dbm(blocker_emf)
        figures["blocker_out_dbm"] = dbm(tone_amplitude(time, out, blocker, start, stop))
    return figures


def gain_figures(path, wanted, blocker, start, stop):
    data = read_table(path, ["time", "v(rfout)", "v(emf)"])
    return tone_figures(data["time"], data["v(rfout)"], data["v(emf)"], wanted, blocker, start, stop)


# --------------------------------------------------------------------------
# table of points
# --------------------------------------------------------------------------

def point(bench, folder):
    """(curve, range, level in dBm, gain in dB) of one run folder."""
    parameter, readback = SWEPT[bench]
    figures = run_figures(folder)
    missing = [name for name in ("low_gain", "third", parameter, readback, "gain_db") if name not in figures]
    if missing:
        raise MeasureError(f"{folder} printed no {', '.join(missing)}")
    pins = (figures["low_gain"], figures["third"])
    if pins not in PINS:
        raise MeasureError(f"{folder}: low_gain = {pins[0]:g} and third = {pins[1]:g} name no range")
    level = figures[parameter]
    if abs(figures[readback] - level) > LEVEL_TOLERANCE_DB:
        raise MeasureError(f"{folder}: {parameter} = {level:g}, but the source gave {figures[readback]:.3f} dBm")
    if not math.isfinite(figures["gain_db"]):
        raise MeasureError(f"{folder}: gain_db is not finite")
    return CURVES[bench], PINS[pins], level, figures["gain_db"]


def points(runs):
    """Every point below these sim folders, each curve and range at least once."""
    found = []
    for root in runs:
        benches = [root / "spec" / bench for bench in CURVES if (root / "spec" / bench).is_dir()]
        if not benches:
            raise MeasureError(f"no run of {' or '.join(CURVES)} in {root}")
        for folder in benches:
            runs_here = sorted(path for path in folder.iterdir() if path.is_dir())
            if not runs_here:
                raise MeasureError(f"{folder} holds no run")
            found += [point(folder.name, run) for run in runs_here]

    keys = [entry[:3] for entry in found]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        twice = ", ".join(f"{curve} {name} {level:g} dBm" for curve, name, level in repeated)
        raise MeasureError(f"run more than once: {twice}")
    absent = [f"{curve} {name}" for curve in CURVES.values() for name in RANGES
              if not any(entry[:2] == (curve, name) for entry in found)]
    if absent:
        raise MeasureError(f"no point of {', '.join(absent)}")
    order = {curve: index for index, curve in enumerate(CURVES.values())}
    return sorted(found, key=lambda entry: (order[entry[0]], entry[1], entry[2]))


def write_points(path, run, found):
    with open(path, "w", newline="") as stream:
        stream.write(f"# made by {run}: transient, extracted core and RF block with the pad at rfin, tt\n")
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(["curve", "range", "level_dbm", "gain_db"])
        for curve, name, level, gain in found:
            table.writerow([curve, name, f"{level:g}", f"{gain:.3f}"])


# --------------------------------------------------------------------------
# command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="lna.linearity")
    commands = parser.add_subparsers(dest="command", required=True)
    gain = commands.add_parser("gain")
    gain.add_argument("table")
    gain.add_argument("--wanted", type=float, required=True)
    gain.add_argument("--blocker", type=float)
    gain.add_argument("--start", type=float, required=True)
    gain.add_argument("--stop", type=float, required=True)
    table = commands.add_parser("points")
    table.add_argument("csv")
    table.add_argument("run")
    table.add_argument("runs", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "gain":
            figures = gain_figures(in_run_folder(arguments.table), arguments.wanted, arguments.blocker,
                                   arguments.start, arguments.stop)
        else:
            found = points([Path(folder) for folder in arguments.runs])
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 2

    if arguments.command == "points":
        write_points(arguments.csv, arguments.run, found)
        for curve, name, level, gain_db in found:
            print(f"{curve:<12} {name:<5} {level:6g} dBm  {gain_db:7.3f} dB")
        print(f"linearity: wrote {arguments.csv}, {len(found)} points")
        return 0

    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
