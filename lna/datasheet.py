# ==========================================================================
# datasheet.py    electrical characteristics from a sign-off run
# ==========================================================================
"""Types the datasheet's tables of characteristics and model figures.

    python3 -m lna.datasheet build/signoff/lna "signoff run signoff/lna.toml" doc/linearity_points.csv

Rows come from the run's spec/values.csv: minimum and maximum over the
corners (and over the mismatch samples where a row has them), typical at
tt. Model figures come from each corner's model_figures.json, and the
large-signal table sets the model at tt beside the transistor points.
"""

import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy

from lna import model
from lna.plots import read_points
from lna.results import CORNERS, limits, read_rows

MODEL_FIGURES = [
    ("model_hg_s21_db", "ip_hg_s21_db", "S21, high gain, 2.44 GHz", "dB"),
    ("model_lg_s21_db", "ip_lg_s21_db", "S21, low gain, 2.44 GHz", "dB"),
    ("model_hg_s11_db", "ip_hg_s11_db", "S11, high gain, 2.44 GHz", "dB"),
    ("model_lg_s11_db", "ip_lg_s11_db", "S11, low gain, 2.44 GHz", "dB"),
    ("model_hg_nf_db", "ip_hg_nf_db", "NF, high gain, worst in band", "dB"),
    ("model_lg_nf_db", "ip_lg_nf_db", "NF, low gain, worst in band", "dB"),
    ("model_hg_iip3_dbm", "row:hg_iip3_stretch", "IIP3, high gain", "dBm"),
    ("model_lg_iip3_dbm", "row:lg_iip3", "IIP3, low gain", "dBm"),
    ("model_hg_p1db_dbm", None, "input P1dB, high gain", "dBm"),
    ("model_lg_p1db_dbm", None, "input P1dB, low gain", "dBm"),
    ("model_hg_blocker_1db_dbm", None, "blocker for 1 dB desensitisation, high gain", "dBm"),
    ("model_hg_blocker_3db_dbm", None, "blocker for 3 dB desensitisation, high gain", "dBm"),
    ("model_lg_blocker_1db_dbm", None, "blocker for 1 dB desensitisation, low gain", "dBm"),
    ("model_lg_blocker_3db_dbm", None, "blocker for 3 dB desensitisation, low gain", "dBm"),
    ("model_vlg_s21_db", "ip_vlg_s21_db", "S21, third range, 2.44 GHz", "dB"),
    ("model_vlg_s11_db", "ip_vlg_s11_db", "S11, third range, 2.44 GHz", "dB"),
    ("model_vlg_nf_db", "ip_vlg_nf_db", "NF, third range, worst in band", "dB"),
    ("model_vlg_iip3_dbm", "row:vlg_iip3", "IIP3, third range", "dBm"),
    ("model_vlg_p1db_dbm", None, "input P1dB, third range", "dBm"),
    ("model_vlg_blocker_1db_dbm", None, "blocker for 1 dB desensitisation, third range", "dBm"),
    ("model_vlg_blocker_3db_dbm", None, "blocker for 3 dB desensitisation, third range", "dBm"),
]


def characteristics(run, label, own=False):
    rows = read_rows(Path(run) / "spec" / "values.csv")
    lines = ["| Row | Min | Typ (tt) | Max | Limit | Unit | Netlist |", "|---|---|---|---|---|---|---|"]
    for name, (bound, unit, stretch) in limits(own).items():
        found = rows.get(name)
        if not found:
            lines.append(f"| {name} | not run | | | {bound} | {unit} | |")
            continue
        values = [value for corner in CORNERS for value, _ in found.get(corner, [])]
        netlists = sorted({netlist for corner in CORNERS for _, netlist in found.get(corner, [])})
        typical = found.get("tt", [])
        typ = f"{typical[0][0]:.2f}" if len(typical) == 1 else ""
        label_name = f"{name} (stretch)" if stretch else name
        lines.append(f"| {label_name} | {min(values):.2f} | {typ} | {max(values):.2f} | {bound} | {unit} | "
                     f"{', '.join(netlists)} |")
    lines += ["", f"Run: `{label}`; typed by `lna/datasheet.py` from its `spec/values.csv`."]
    return "\n".join(lines)


def model_table(run, label):
    rows = read_rows(Path(run) / "spec" / "values.csv")
    figures = {}
    for corner in CORNERS:
        figures[corner] = model.figures_of_run(Path(run) / "spec" / "model" / corner)
    lines = ["| Figure | Unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, transistors, text, unit in MODEL_FIGURES:
        cells = []
        for corner in CORNERS:
            if name not in figures[corner]:
                cells.append("beyond the sweep")
                continue
            cell = f"{figures[corner][name]:.2f}"
            if transistors and transistors.startswith("row:"):
                cell += f" ({rows[transistors[4:]][corner][0][0]:.2f})"
            elif transistors:
                cell += f" ({figures[corner][transistors]:.2f})"
            cells.append(cell)
        lines.append(f"| {text} | {unit} | " + " | ".join(cells) + " |")
    lines += ["", f"Run: `{label}`, bench model; typed by `lna/datasheet.py` from each corner's "
              "`model_figures.json` of the benches model and model_vlg. In brackets: lna_top on transistors (both blocks extracted), from the same bench, "
              "or for IIP3 from the two-tone benches `iip3_hg` and `iip3_lg` of the same run."]
    return "\n".join(lines)


NOISE_TERMS = [("lg", "Lg"), ("gate_resistance", "gate resistance"), ("m1", "M1"), ("ls_rb", "Ls and Rb"),
               ("cascode", "cascode"), ("load", "load (Ld and Rp)"), ("follower", "follower and sink")]


def noise_table(run, label):
    figures = {corner: model.figures_of_run(Path(run) / "spec" / "model" / corner) for corner in CORNERS}
    lines = ["| Term of F - 1 | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for key, text in NOISE_TERMS:
        lines.append(f"| {text} | " + " | ".join(f"{figures[c][f'model_hg_noise_{key}']:.3f}" for c in CORNERS) + " |")
    totals = [sum(figures[c][f"model_hg_noise_{key}"] for key, _ in NOISE_TERMS) for c in CORNERS]
    lines.append("| sum, F - 1 | " + " | ".join(f"{total:.3f}" for total in totals) + " |")
    lines += ["", f"High gain at 2.44 GHz, model of the bench model of `{label}`; typed by `lna/datasheet.py`."]
    return "\n".join(lines)


def transistor_level(points, reference, drop):
    """Level at which the transistor gain has fallen by drop dB, between two points."""
    levels = [level for level, _ in points]
    gains = [gain for _, gain in points]
    try:
        return model.level_for_drop(levels, gains, reference, drop)
    except model.ModelError:
        return None


def large_signal(run, label, points_path):
    parameters = model.load_run(Path(run) / "spec" / "model" / "tt")
    design = model.Design().at_temperature(parameters.temp_c)
    points = read_points(points_path)
    lines = ["| Curve | Range | Level (dBm) | Transistors (dB) | Model (dB) | Model less transistors (dB) |",
             "|---|---|---|---|---|---|"]
    levels = {}
    for (curve, name), found in sorted(points.items()):
        core = parameters.range(name)
        gain = model.compressed_gain_db if curve == "compression" else model.desensitised_gain_db
        for level, measured in sorted(found):
            try:
                predicted = gain(design, parameters, core, level)
            except model.ModelError:
                # M1's gate swings past the DC sweep of the block runs
                lines.append(f"| {curve} | {name} | {level:g} | {measured:.2f} | beyond the sweep | |")
                continue
            lines.append(f"| {curve} | {name} | {level:g} | {measured:.2f} | {predicted:.2f} | {predicted - measured:+.2f} |")
    lines += ["", "The levels at which the gain has fallen by 1 dB (and 3 dB under a blocker) follow. The "
              "transistor figure is interpolated between the two points about it, with the lowest point of "
              "the range's compression curve as its small-signal gain; a dash marks a drop beyond the last point. "
              "The model has no figure where M1's gate swings past the DC sweep of its block runs (0.8 V).", "",
              "| Figure | Range | Transistors (dBm) | Model (dBm) | Model less transistors (dB) |", "|---|---|---|---|---|"]
    grid = numpy.arange(-40.0, 5.01, 0.5)
    for name in [name for name in model.RANGES if ("compression", name) in points]:
        core = parameters.range(name)
        small = model.compressed_gain_db(design, parameters, core, grid[0])
        reference = min(points[("compression", name)])[1]
        for curve, drop, text in (("compression", 1.0, "input P1dB"), ("desense", 1.0, "blocker, 1 dB"),
                                  ("desense", 3.0, "blocker, 3 dB")):
            gain = model.compressed_gain_db if curve == "compression" else model.desensitised_gain_db
            swept, gains = model.sweep(lambda level: gain(design, parameters, core, level), grid, small, drop + 0.5)
            predicted = model.level_for_drop(swept, gains, small, drop)
            measured = transistor_level(sorted(points[(curve, name)]), reference, drop)
            if measured is None:
                lines.append(f"| {text} | {name} | - | {predicted:.1f} | |")
            else:
                lines.append(f"| {text} | {name} | {measured:.1f} | {predicted:.1f} | {predicted - measured:+.1f} |")
    lines += ["", f"Model: bench model of `{label}` at tt. Transistors: `make linearity` ({points_path}). "
              "Typed by `lna/datasheet.py`."]
    return "\n".join(lines)


def sensitivity(run, label):
    """S21, S11 and NF at 2.44 GHz in high gain with one outside part off its value, from the model at tt."""
    parameters = model.load_run(Path(run) / "spec" / "model" / "tt")
    design = model.Design().at_temperature(parameters.temp_c)
    core = parameters.high

    def figures(changed):
        return (float(model.decibels(model.s21(changed, parameters, core, model.CENTRE))),
                float(model.decibels(model.reflection(changed, parameters, core, model.CENTRE))),
                float(model.noise_figure_db(changed, parameters, core, model.CENTRE)))

    base = figures(design)
    lines = ["| Part | Change | S21 (dB) | S11 (dB) | NF (dB) |", "|---|---|---|---|---|",
             f"| all at design values | | {base[0]:.2f} | {base[1]:.2f} | {base[2]:.2f} |"]
    changes = [(name, factor) for name in ("lg", "ls", "ld", "cin", "cout") for factor in (0.9, 1.1)]
    changes += [("q", 6 / 8), ("q", 10 / 8), ("pad", 0.0), ("pad", 2.0)]
    names = {"q": "every inductor", "pad": "pad at rfin"}
    for name, factor in changes:
        changed = replace(design, **{name: getattr(design, name) * factor})
        if name == "q":
            shown = f"Q = {changed.q:g}"
        elif name == "pad":
            shown = f"{changed.pad * 1e15:.0f} fF"
        else:
            shown = f"{factor - 1:+.0%}"
        values = figures(changed)
        lines.append(f"| {names.get(name, name.capitalize())} | {shown} | "
                     + " | ".join(f"{value - reference:+.2f}" for value, reference in zip(values, base)) + " |")
    lines += ["", f"Model at tt with the block runs of `{label}`; typed by `lna/datasheet.py`. "
              "The changes are given against the first line."]
    return "\n".join(lines)


def receiver_table(run, label, following_db=(6.0, 10.0, 14.0)):
    """Noise figure of the IP with a following stage, by Friis, from the transistor figures at tt."""
    figures = json.loads((Path(run) / "spec" / "model" / "tt" / "model_figures.json").read_text())
    lines = ["| Range | S21 (dB) | NF (dB) | " + " | ".join(f"after a {nf:g} dB stage" for nf in following_db) + " |",
             "|---|---|---|" + "---|" * len(following_db)]
    for name, label_range in (("hg", "high gain"), ("lg", "low gain")):
        gain_db, nf_db = figures[f"ip_{name}_s21_db"], figures[f"ip_{name}_nf_db"]
        cells = []
        for following in following_db:
            factor = model.friis([(10 ** (gain_db / 10), 10 ** (nf_db / 10)), (1.0, 10 ** (following / 10))])
            cells.append(f"{10 * math.log10(factor):.2f}")
        lines.append(f"| {label_range} | {gain_db:.2f} | {nf_db:.2f} | " + " | ".join(cells) + " |")
    lines += ["", f"S21 at 2.44 GHz and NF (worst in band) of `lna_top` on transistors at tt, bench model of "
              f"`{label}`; receiver NF by Friis, typed by `lna/datasheet.py`."]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().split("\n")[2].strip(), file=sys.stderr)
        return 2
    print(characteristics(argv[1], argv[2]))
    print()
    print(characteristics(argv[1], argv[2], own=True))
    print()
    print(model_table(argv[1], argv[2]))
    print()
    print(noise_table(argv[1], argv[2]))
    print()
    print(large_signal(argv[1], argv[2], argv[3]))
    print()
    print(sensitivity(argv[1], argv[2]))
    print()
    print(receiver_table(argv[1], argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
