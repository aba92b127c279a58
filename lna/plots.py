# ==========================================================================
# plots.py    datasheet curves from a sign-off run
# ==========================================================================
"""Draws the datasheet's curves into doc/.

    python3 -m lna.plots build/signoff/lna "signoff run signoff/lna.toml" doc/linearity_points.csv

S21 and S11 of the three ranges, NF across the band, compression and
blocker desensitisation (the model at tt with the transistor points of make
linearity), the gm/ID curves, and the wake-up of the bench wake at tt.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

import numpy  # noqa: E402

from lna import gmid, measure, model, spice  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


def s_parameters(run, label, out):
    figure, (gain, match) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    for bench, style in (("sp_hg", "-"), ("sp_lg", "--"), ("sp_vlg", ":")):
        for corner in CORNERS:
            path = Path(run) / "spec" / bench / corner / "sp_wide.s2p"
            frequency, s = measure.read_touchstone(path)
            keep = (frequency >= 1e9) & (frequency <= 4e9)
            name = f"{bench[3:]} {corner}"
            gain.plot(frequency[keep] / 1e9, measure.decibels(s[keep, 1, 0]), style, color=COLOURS[corner], label=name, linewidth=1)
            match.plot(frequency[keep] / 1e9, measure.decibels(s[keep, 0, 0]), style, color=COLOURS[corner], label=name, linewidth=1)
    for axis, title in ((gain, "S21 (dB)"), (match, "S11 (dB)")):
        axis.axvspan(2.40, 2.48, color="0.9")
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(title, fontsize=9)
        axis.grid(True, linewidth=0.3)
    match.legend(fontsize=6, ncol=2)
    figure.suptitle(f"both blocks extracted, pad at rfin, {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    pyplot.close(figure)


def noise_figure(run, label, out):
    figure, axis = pyplot.subplots(figsize=(5, 3.2))
    band = numpy.linspace(2.40e9, 2.48e9, 17)
    for corner in CORNERS:
        table = measure.read_table(Path(run) / "spec" / "noise_hg" / corner / "noise_hg.txt",
                                   ["frequency", "inoise_spectrum"])
        nf = 10 * numpy.log10(measure.noise_factor(table["inoise_spectrum"], 50.0))
        axis.plot(table["frequency"] / 1e9, nf, "o-", color=COLOURS[corner], label=f"{corner} transistors",
                  markersize=3, linewidth=1)
        parameters = model.load(Path(run) / "spec" / "model" / corner / "model_parameters.json")
        design = model.Design().at_temperature(parameters.temp_c)
        predicted = model.noise_figure_db(design, parameters, parameters.high, band)
        axis.plot(band / 1e9, predicted, "--", color=COLOURS[corner], label=f"{corner} model", linewidth=1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB), high gain")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.suptitle(f".noise only; both blocks extracted and the model of their block runs, {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    pyplot.close(figure)


def read_points(path):
    points = {}
    with open(path) as text:
        rows = csv.DictReader(line for line in text if not line.startswith("#"))
        for row in rows:
            key = (row["curve"], row["range"])
            points.setdefault(key, []).append((float(row["level_dbm"]), float(row["gain_db"])))
    if not points:
        raise model.ModelError(f"{path} holds no points")
    return points


def model_curve(function, levels, small, drop):
    swept, gains = model.sweep(function, levels, small, drop)
    return numpy.array(swept), numpy.array(gains)


def linearity(run, label, points_path, out):
    parameters = model.load_run(Path(run) / "spec" / "model" / "tt")
    design = model.Design().at_temperature(parameters.temp_c)
    points = read_points(points_path)
    levels = numpy.arange(-50.0, 5.01, 0.5)
    figure, (compression, blocker) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    for name, colour in (("high", "tab:blue"), ("low", "tab:orange"), ("third", "tab:green")):
        core = parameters.range(name)
        small = model.compressed_gain_db(design, parameters, core, levels[0])
        x, y = model_curve(lambda level: model.compressed_gain_db(design, parameters, core, level), levels, small, 2.0)
        compression.plot(x, y, color=colour, label=f"{name} gain, model", linewidth=1)
        x, y = model_curve(lambda level: model.desensitised_gain_db(design, parameters, core, level), levels, small, 3.5)
        blocker.plot(x, y, color=colour, label=f"{name} gain, model", linewidth=1)
        for axis, curve in ((compression, "compression"), (blocker, "desense")):
            found = points.get((curve, name), [])
            if found:
                axis.plot(*zip(*found), "o", color=colour, label=f"{name} gain, transistors", markersize=4)
    compression.set_xlabel("input power of the tone (dBm)")
    blocker.set_xlabel("blocker at 2.52 GHz (dBm)")
    for axis, title in ((compression, "gain at 2.44 GHz"), (blocker, "small-signal gain at 2.44 GHz")):
        axis.set_ylabel("gain (dB)")
        axis.set_title(title, fontsize=9)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6)
    figure.suptitle(f"tt; model from the block runs of {label}, points from make linearity (both blocks extracted)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    pyplot.close(figure)


def wake_up(run, label, out, window_cycles=25, windows=50, frequency=2.44e9):
    """Gain of each window of the bench wake at tt, and x through the range switches."""
    folder = Path(run) / "spec" / "wake" / "tt"
    table = measure.read_table(folder / "wake.txt", ["time", "v(rfout)", "v(xdut.xcore.x)", "v(en)"])
    time = table["time"]
    edge = time[numpy.argmax(table["v(en)"] > 0.5 * table["v(en)"].max())]
    width = window_cycles / frequency
    emf = numpy.sqrt(8 * 50 * 1e-3 * 1e-3)
    starts = edge + width * numpy.arange(windows)
    gains = []
    for start in starts:
        keep = (time >= start) & (time <= start + width)
        rms = numpy.sqrt(numpy.trapezoid(table["v(rfout)"][keep] ** 2, time[keep]) / width)
        gains.append(20 * numpy.log10(numpy.sqrt(2) * rms / (emf / 2)))
    figure, (gain, drain) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    gain.plot((starts + width - edge) * 1e9, gains, "o-", markersize=2, linewidth=1)
    gain.axhline(numpy.mean(gains[-5:]) - 0.5, color="0.6", linewidth=0.8)
    gain.set_xlabel("time after en rises (ns)")
    gain.set_ylabel("gain of each window (dB)")
    drain.plot(time * 1e9, table["v(xdut.xcore.x)"], linewidth=1)
    drain.axhline(0.2, color="0.6", linewidth=0.8)
    drain.set_xlabel("time (ns)")
    drain.set_ylabel("x (V)")
    for axis in (gain, drain):
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"bench wake at tt, both blocks extracted, {label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    pyplot.close(figure)


def gm_id_curves(out):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    for name in gmid.SWEEPS:
        table = gmid_table(name)
        strong = table["vgs"] > 0.3
        left.semilogy(table["gm_id"][strong], table["id_w"][strong], label=name, linewidth=1)
        right.plot(table["gm_id"][strong], table["ft_ghz"][strong], label=name, linewidth=1)
    left.set_ylabel("ID/W (uA/um)")
    right.set_ylabel("fT (GHz)")
    for axis in (left, right):
        axis.set_xlabel("gm/ID (S/V)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("one 5 um x 0.13 um sg13_lv_nmos finger, ngspice DC sweeps (make tables)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    pyplot.close(figure)


def gmid_table(name):
    from lna import sizing
    return sizing.read_table(spice.ROOT / "doc" / f"gmid_{name}.csv")


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().split("\n")[2].strip(), file=sys.stderr)
        return 2
    folder = spice.ROOT / "doc"
    s_parameters(argv[1], argv[2], folder / "s_parameters.png")
    noise_figure(argv[1], argv[2], folder / "noise_figure.png")
    linearity(argv[1], argv[2], argv[3], folder / "linearity.png")
    gm_id_curves(folder / "gmid.png")
    wake_up(argv[1], argv[2], folder / "wake.png")
    print(f"wrote s_parameters.png, noise_figure.png, linearity.png, gmid.png and wake.png in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
