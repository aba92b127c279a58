# ==========================================================================
# measure.py    figures of lna2g4 from the data ngspice writes
# ==========================================================================
"""K, |Delta|, S21, S11, NF, IIP3 and transient gain, printed as 'name = value'.

    python3 -m lna.measure sp WIDE.s2p BAND.s2p
    python3 -m lna.measure step HIGH.s2p LOW.s2p
    python3 -m lna.measure supply high low third
    python3 -m lna.measure noise NOISE.txt --source-ohms 50
    python3 -m lna.measure iip3 TRAN.txt --pin-dbm -25 --f1 2.44e9 --f2 2.46e9 --start 20e-9 --stop 70e-9
    python3 -m lna.measure tran TRAN.txt --f0 2.44e9 --emf 0.02 --high 380e-9 --low 520e-9 --cycles 100

Every command fails (exit 2) on a missing file, a missing column or a line
that is not numbers, so that sign-off never reads a figure from bad data.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasureError(Exception):
    """The data cannot give the figure asked for."""


# --------------------------------------------------------------------------
# reading
# --------------------------------------------------------------------------

def read_touchstone(path):
    """(frequency in Hz, S as an array [point, 2, 2]) of a two-port file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    import skrf

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path} is not a Touchstone file: {error}") from None
    if network.s.shape[1:] != (2, 2) or len(network.f) == 0:
        raise MeasureError(f"{path} holds no two-port data")
    if not numpy.all(numpy.isfinite(network.s)):
        raise MeasureError(f"{path} holds values that are not finite")
    return numpy.asarray(network.f), numpy.asarray(network.s)


def read_table(path, wanted):
    """{name: column} of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a line of numbers: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    columns = {}
    for name in wanted:
        if name.lower() not in names:
            raise MeasureError(f"{path} has no column {name}; it has {', '.join(names)}")
        columns[name] = data[:, names.index(name.lower())]
    return columns


# --------------------------------------------------------------------------
# two-port figures
# --------------------------------------------------------------------------

def decibels(ratio):
    return 20 * numpy.log10(numpy.abs(ratio))


def delta(s):
    """|S11 S22 - S12 S21| at each point."""
    return numpy.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def rollett_k(s):
    """K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|) at each point."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    product = numpy.abs(s12 * s21)
    if numpy.any(product == 0):
        raise MeasureError("S12 S21 is zero at some point, so K is not defined there")
    return (1 - numpy.abs(s11) ** 2 - numpy.abs(s22) ** 2 + delta(s) ** 2) / (2 * product)


def at_frequency(frequency, values, target):
    """The value at one frequency, which must lie on the grid."""
    index = int(numpy.argmin(numpy.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise MeasureError(f"no point at {target:g} Hz")
    return values[index]


def sp_figures(wide_path, band_path, centre=2.44e9):
    wide_frequency, wide = read_touchstone(wide_path)
    band_frequency, band = read_touchstone(band_path)
    both = numpy.concatenate([wide, band])
    return {
        "s21_min_db":  float(numpy.min(decibels(band[:, 1, 0]))),
        "s11_max_db":  float(numpy.max(decibels(band[:, 0, 0]))),
        "s21_2g44_db": float(at_frequency(band_frequency, decibels(band[:, 1, 0]), centre)),
        "k_min":       float(numpy.min(rollett_k(both))),
        "delta_max":   float(numpy.max(delta(both))),
    }


def step_figures(high_path, low_path):
    high_frequency, high = read_touchstone(high_path)
    low_frequency, low = read_touchstone(low_path)
    if len(high_frequency) != len(low_frequency) or numpy.any(numpy.abs(high_frequency - low_frequency) > 1):
        raise MeasureError("the two ranges were not run on one frequency grid")
    step = decibels(high[:, 1, 0]) - decibels(low[:, 1, 0])
    return {"step_min_db": float(numpy.min(step)), "step_max_db": float(numpy.max(step))}


def supply_figures(ranges, locate=Path):
    """S21 and step shifts of a supply line against an ideal supply, and K and |Delta| with it.

    Each range NAME is read from NAME_ideal.s2p and NAME_line.s2p (the band)
    and NAME_line_wide.s2p. The steps are taken between neighbouring ranges
    in the order given.
    """
    if not ranges:
        raise MeasureError("no range named")
    band = {}
    stable = []
    grid = None
    for name in ranges:
        ideal_frequency, ideal = read_touchstone(locate(f"{name}_ideal.s2p"))
        line_frequency, line = read_touchstone(locate(f"{name}_line.s2p"))
        _, wide = read_touchstone(locate(f"{name}_line_wide.s2p"))
        grid = ideal_frequency if grid is None else grid
        for frequency in (ideal_frequency, line_frequency):
            if len(frequency) != len(grid) or numpy.any(numpy.abs(frequency - grid) > 1):
                raise MeasureError(f"the {name} range was not run on the grid of the others, with and without the line")
        band[name] = (decibels(ideal[:, 1, 0]), decibels(line[:, 1, 0]))
        stable.append(numpy.concatenate([wide, line]))

    figures = {}
    worst_shift = 0.0
    for name, (ideal_db, line_db) in band.items():
        shift = line_db - ideal_db
        worst = shift[int(numpy.argmax(numpy.abs(shift)))]
        figures[f"{name}_s21_ideal_db"] = float(numpy.min(ideal_db))
        figures[f"{name}_s21_line_db"] = float(numpy.min(line_db))
        figures[f"{name}_s21_shift_db"] = float(worst)
        worst_shift = max(worst_shift, abs(float(worst)))
    figures["s21_shift_db"] = worst_shift

    worst_step = 0.0
    for upper, lower in zip(ranges, ranges[1:]):
        ideal_step = band[upper][0] - band[lower][0]
        line_step = band[upper][1] - band[lower][1]
        shift = line_step - ideal_step
        worst = shift[int(numpy.argmax(numpy.abs(shift)))]
        figures[f"{upper}_{lower}_step_ideal_db"] = float(numpy.min(ideal_step))
        figures[f"{upper}_{lower}_step_line_db"] = float(numpy.min(line_step))
        figures[f"{upper}_{lower}_step_shift_db"] = float(worst)
        worst_step = max(worst_step, abs(float(worst)))
    if len(ranges) > 1:
        figures["step_shift_db"] = worst_step

    both = numpy.concatenate(stable)
    figures["k_min"] = float(numpy.min(rollett_k(both)))
    figures["delta_max"] = float(numpy.max(delta(both)))
    return figures


# --------------------------------------------------------------------------
# noise figure
# --------------------------------------------------------------------------

def noise_factor(input_noise, source_ohms):
    """F = 1 + en^2 / (4 k T0 Rs), en the input-referred noise of the amplifier alone.

    The source resistor must be noiseless in the run (noisy=0), so that en
    holds no source noise at the circuit's temperature.
    """
    if source_ohms <= 0:
        raise MeasureError("the source resistance must be positive")
    return 1 + numpy.asarray(input_noise) ** 2 / (4 * BOLTZMANN * T0 * source_ohms)


def noise_figures(path, source_ohms):
    data = read_table(path, ["frequency", "inoise_spectrum"])
    figure = 10 * numpy.log10(noise_factor(data["inoise_spectrum"], source_ohms))
    return {"nf_max_db": float(numpy.max(figure)), "nf_min_db": float(numpy.min(figure))}


# --------------------------------------------------------------------------
# spectra of transients
# --------------------------------------------------------------------------

def uniform(time, signal, start, stop, points):
    """The signal on a uniform grid from start to stop, stop excluded."""
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the run covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time does not increase")
    grid = start + (stop - start) * numpy.arange(points) / points
    return grid, numpy.interp(grid, time, signal)


def tone_amplitude(time, signal, frequency, start, stop):
    """Amplitude of one tone by projection over [start, stop).

    The window must hold a whole number of periods of every tone that is
    read, so that the tones do not leak into each other.
    """
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"the window holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    points = max(4096, int(40 * (stop - start) * frequency))
    grid, sampled = uniform(time, signal, start, stop, points)
    sampled = sampled - numpy.mean(sampled)
    phase = numpy.exp(-2j * math.pi * frequency * grid)
    return float(2 * abs(numpy.mean(sampled * phase)))


def dbm(amplitude, ohms=50.0):
    power = amplitude ** 2 / (2 * ohms)
    if power <= 0:
        return -math.inf
    return 10 * math.log10(power / 1e-3)


def iip3(time, signal, pin_dbm, f1, f2, start, stop):
    """Input IP3 in dBm, the worse of the two sides.

    Each side pairs an intermodulation product with the tone next to it:
    IIP3 = Pin + (Pout(tone) - Pout(IM3)) / 2, Pin the available power a tone.
    """
    lower, upper = 2 * f1 - f2, 2 * f2 - f1
    out = {name: dbm(tone_amplitude(time, signal, frequency, start, stop))
           for name, frequency in (("f1", f1), ("f2", f2), ("lower", lower), ("upper", upper))}
    sides = {
        "iip3_lower_dbm": pin_dbm + (out["f1"] - out["lower"]) / 2,
        "iip3_upper_dbm": pin_dbm + (out["f2"] - out["upper"]) / 2,
    }
    result = dict(sides)
    result["iip3_dbm"] = min(sides.values())
    result["gain_db"] = (out["f1"] + out["f2"]) / 2 - pin_dbm
    return result


def iip3_figures(path, pin_dbm, f1, f2, start, stop):
    data = read_table(path, ["time", "v(rfout)"])
    return iip3(data["time"], data["v(rfout)"], pin_dbm, f1, f2, start, stop)


def transducer_gain_db(out_amplitude, emf_amplitude):
    """Load power over available power for a 50 ohm source and load: (2 Vout / Vemf)^2."""
    if emf_amplitude <= 0:
        raise MeasureError("the source amplitude must be positive")
    if out_amplitude <= 0:
        raise MeasureError("no tone at the output")
    return 20 * math.log10(2 * out_amplitude / emf_amplitude)


def tran_figures(path, f0, emf, high_start, low_start, cycles):
    data = read_table(path, ["time", "v(rfout)"])
    length = cycles / f0
    high = tone_amplitude(data["time"], data["v(rfout)"], f0, high_start, high_start + length)
    low = tone_amplitude(data["time"], data["v(rfout)"], f0, low_start, low_start + length)
    high_db = transducer_gain_db(high, emf)
    low_db = transducer_gain_db(low, emf)
    return {"hg_gain_db": high_db, "lg_gain_db": low_db, "step_db": high_db - low_db}


# --------------------------------------------------------------------------
# command line
# --------------------------------------------------------------------------

def print_figures(figures):
    """Print 'name = value' lines, or none and exit code 2 if any value is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure error: {name} is not finite", file=sys.stderr)
            return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_figures(folder):
    """Every 'name = value' line of a run's log and of its post."""
    found = {}
    for name in ("run.log", "post.log"):
        path = Path(folder) / name
        if not path.is_file():
            raise MeasureError(f"{folder} has no {name}")
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1).lower()] = float(match.group(2))
    return found


def in_run_folder(name):
    """A file name is read from $SIGNOFF_DIR where sign-off set it, else from here."""
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(name)
    return path if path.is_absolute() or not folder else Path(folder) / path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lna.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    sp = commands.add_parser("sp")
    sp.add_argument("wide")
    sp.add_argument("band")
    step = commands.add_parser("step")
    step.add_argument("high")
    step.add_argument("low")
    supply = commands.add_parser("supply")
    supply.add_argument("ranges", nargs="+")
    noise = commands.add_parser("noise")
    noise.add_argument("table")
    noise.add_argument("--source-ohms", type=float, default=50.0)
    third = commands.add_parser("iip3")
    third.add_argument("table")
    third.add_argument("--pin-dbm", type=float, required=True)
    third.add_argument("--f1", type=float, required=True)
    third.add_argument("--f2", type=float, required=True)
    third.add_argument("--start", type=float, required=True)
    third.add_argument("--stop", type=float, required=True)
    tran = commands.add_parser("tran")
    tran.add_argument("table")
    tran.add_argument("--f0", type=float, required=True)
    tran.add_argument("--emf", type=float, required=True)
    tran.add_argument("--high", type=float, required=True)
    tran.add_argument("--low", type=float, required=True)
    tran.add_argument("--cycles", type=int, default=100)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "sp":
            figures = sp_figures(in_run_folder(arguments.wide), in_run_folder(arguments.band))
        elif arguments.command == "step":
            figures = step_figures(in_run_folder(arguments.high), in_run_folder(arguments.low))
        elif arguments.command == "supply":
            figures = supply_figures(arguments.ranges, in_run_folder)
        elif arguments.command == "noise":
            figures = noise_figures(in_run_folder(arguments.table), arguments.source_ohms)
        elif arguments.command == "iip3":
            figures = iip3_figures(in_run_folder(arguments.table), arguments.pin_dbm, arguments.f1,
                                   arguments.f2, arguments.start, arguments.stop)
        else:
            figures = tran_figures(in_run_folder(arguments.table), arguments.f0, arguments.emf,
                                   arguments.high, arguments.low, arguments.cycles)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 2
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
