# ==========================================================================
# model_bench.py    the model against the transistors at one corner
# ==========================================================================
"""Command bench of sign-off: block runs, fit, model, whole-circuit run.

    python3 -m lna.model_bench [RANGE ...]

Fits the ranges named (high and low when none is named) and prints
s21_err_db, the S21 of the model less that of lna_top on transistors at
2.44 GHz in the first of them, with the model's own figures (model_*) and
the transistors' figures of the same runs (ip_*) beside it. Exits 1 when
any run or fit fails.
"""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from lna import blocks, model
from lna.measure import MeasureError, noise_factor, read_table, read_touchstone

BAND = numpy.linspace(2.40e9, 2.48e9, 9)
LEVELS = numpy.arange(-40.0, 5.01, 0.5)
LABELS = {"high": "hg", "low": "lg", "third": "vlg"}


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise model.ModelError(f"not run by sign-off: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def transistor_figures(whole):
    """ip_* figures from the runs of whole_runs, {range: (sp, noise)}."""
    figures = {}
    for name, (sp_run, noise_run) in whole.items():
        label = LABELS[name]
        _, sp_folder = sp_run.result()
        _, noise_folder = noise_run.result()
        frequency, s = read_touchstone(sp_folder / "ip_sp.s2p")
        centre = int(numpy.argmin(numpy.abs(frequency - model.CENTRE)))
        figures[f"ip_{label}_s21_db"] = float(model.decibels(s[centre, 1, 0]))
        figures[f"ip_{label}_s11_db"] = float(model.decibels(s[centre, 0, 0]))
        noise = read_table(noise_folder / "ip_noise.txt", ["frequency", "inoise_spectrum"])
        band = (noise["frequency"] > 2.40e9 - 1) & (noise["frequency"] < 2.48e9 + 1)
        figure = 10 * numpy.log10(noise_factor(noise["inoise_spectrum"][band], 50.0))
        figures[f"ip_{label}_nf_db"] = float(numpy.max(figure))
    return figures


def large_signal_figures(design, parameters, core, label, small):
    """P1dB and the blocker levels. Past the swing of the DC sweep the model
    has no figure, so a level not reached there is reported and left out
    rather than stopping the bench, whose rows judge the small-signal S21."""
    figures = {}
    try:
        levels, gains = model.sweep(lambda level: model.compressed_gain_db(design, parameters, core, level),
                                    LEVELS, small, 1.5)
        figures[f"model_{label}_p1db_dbm"] = model.level_for_drop(levels, gains, small, 1.0)
    except model.ModelError as error:
        print(f"model bench: model_{label}_p1db_dbm not computed: {error}", file=sys.stderr)
    try:
        levels, blocked = model.sweep(lambda level: model.desensitised_gain_db(design, parameters, core, level),
                                      LEVELS, small, 3.5)
        figures[f"model_{label}_blocker_1db_dbm"] = model.level_for_drop(levels, blocked, small, 1.0)
        figures[f"model_{label}_blocker_3db_dbm"] = model.level_for_drop(levels, blocked, small, 3.0)
    except model.ModelError as error:
        print(f"model bench: model_{label}_blocker_1db_dbm and _3db_dbm not computed: {error}", file=sys.stderr)
    return figures


def model_figures(design, parameters, ranges):
    figures = {}
    for name in ranges:
        label = LABELS[name]
        core = parameters.range(name)
        figures[f"model_{label}_s21_db"] = float(model.decibels(model.s21(design, parameters, core, model.CENTRE)))
        figures[f"model_{label}_s11_db"] = float(model.decibels(model.reflection(design, parameters, core, model.CENTRE)))
        figures[f"model_{label}_nf_db"] = model.worst(model.noise_figure_db(design, parameters, core, BAND))
        figures[f"model_{label}_iip3_dbm"] = model.iip3_dbm(design, parameters, core)
        small = model.compressed_gain_db(design, parameters, core, LEVELS[0])
        figures.update(large_signal_figures(design, parameters, core, label, small))
    if "high" in ranges and "low" in ranges:
        figures["model_step_db"] = figures["model_hg_s21_db"] - figures["model_lg_s21_db"]
    if "high" in ranges:
        for name, value in model.noise_terms(design, parameters, parameters.high, model.CENTRE).items():
            figures[f"model_hg_noise_{name}"] = float(value)
    return figures


def main(argv=None):
    ranges = tuple(sys.argv[1:] if argv is None else argv) or ("high", "low")
    unknown = [name for name in ranges if name not in LABELS]
    if unknown:
        print(f"model bench failed: no range {', '.join(unknown)}", file=sys.stderr)
        return 1
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        design = model.Design().at_temperature(env["SIGNOFF_TEMP"])
        with ThreadPoolExecutor(blocks.WORKERS) as pool:
            joined = blocks.top_without_core(folder)
            whole = {name: blocks.whole_runs(pool, folder, header, netlist, name, joined) for name in ranges}
            parameters = blocks.fit(folder, header, netlist, env["SIGNOFF_CORNER"], float(env["SIGNOFF_TEMP"]),
                                    design, ranges, pool)
            model.save(parameters, folder / "model_parameters.json")
            figures = model_figures(design, parameters, ranges)
            figures.update(transistor_figures(whole))
    except (model.ModelError, MeasureError, RuntimeError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    first = LABELS[ranges[0]]
    figures["s21_err_db"] = abs(figures[f"model_{first}_s21_db"] - figures[f"ip_{first}_s21_db"])
    (folder / "model_figures.json").write_text(json.dumps(figures, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
