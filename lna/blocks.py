# ==========================================================================
# blocks.py    block runs of the core and their fitted parameters
# ==========================================================================
"""Runs the decks of benches/model on the core that sign-off supplies.

Every deck is written into the run folder with sign-off's header (models,
temperature, vdd) and netlist (the extracted core) ahead of its body. The
fits turn the runs into lna.model.Parameters.
"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
from numpy.polynomial import polynomial

from lna import spice
from lna.measure import MeasureError, read_table
from lna.model import Design, ModelError, Parameters, Range, tank_parts

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OUTSIDE_BLOCKS = [ROOT / "ip" / "ind_q8.sp", ROOT / "ip" / "lc_load.sp"]
PAD = ROOT / "benches" / "rfin_pad.sp"

# ngspice runs side by side, one thread each
WORKERS = 3

# range pins of each gain range
PINS = {"high": {"low_gain": 0, "third": 0},
        "low": {"low_gain": 1, "third": 0},
        "third": {"low_gain": 0, "third": 1}}

# fit windows
GATE_WINDOW = 0.04
SOURCE_WINDOW = 0.02
FOLLOWER_WINDOW = 0.06


# --------------------------------------------------------------------------
# runs
# --------------------------------------------------------------------------

# Starting levels of the range logic, as expressions of the deck's pins.
# From all nodes at zero the NOR gates and inverters make Newton's first
# operating point swing between states, and ngspice falls back to gmin
# stepping. Named after the extracted core's nets, so the model benches run
# on the extracted core only: on the schematic ngspice stops at these lines.
LOGIC_LEVELS = {
    "enb":         "0",
    "xsteer_hg":   "{vdd*(1-low_gain)*(1-third)}",
    "xsteer_hgb":  "{vdd*(1-(1-low_gain)*(1-third))}",
    "xsteer_lg2s": "{vdd*third}",
    "xsteer_lg2r": "{vdd*(1-third)}",
}


def nodesets(body):
    """.nodeset lines for the range logic of every lna_core in a deck body."""
    prefixes = []
    for line in body.split("\n"):
        words = line.split()
        if len(words) > 1 and words[0].lower().startswith("x"):
            if words[-1].lower() == "lna_core":
                prefixes.append(words[0].lower())
            elif words[-1].lower() == "lna_top":
                prefixes.append(f"{words[0].lower()}.xcore")
    return [".nodeset " + " ".join(f"v({prefix}.{net})={level}" for net, level in LOGIC_LEVELS.items())
            for prefix in prefixes]


def deck_text(name, header, netlist, parameters, includes=()):
    """A deck of benches/model with the header, netlist and parameters after its title."""
    title, body = (DECKS / f"{name}.sp").read_text().split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {key}={value!r}" for key, value in parameters.items()]
    lines += nodesets(body)
    return "\n".join(lines) + "\n" + body


def run(name, folder, header, netlist, parameters, includes=(), title=None):
    """Run one deck in a folder of its own; a failed operating point fails the run.

    ngspice falls back to a transient operating point when gmin and source
    stepping fail, and a parameter fitted from that point would be wrong.
    Returns the log and the folder that holds the run's files.
    """
    title = title or name
    where = Path(folder) / title
    text = deck_text(name, header, netlist, parameters, includes)
    log = spice.run_text(text, where, title)
    if re.search(r"(?i)transient op started", log):
        raise ModelError(f"{title}: the operating point did not converge (ngspice fell back to a transient one)")
    return log, where


def printed(log, names):
    found = spice.values(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the run printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def table(path, names):
    try:
        return read_table(path, names)
    except MeasureError as error:
        raise ModelError(str(error)) from error


def complex_table(path, names):
    """wrdata of complex vectors: a real and an imaginary column each."""
    text = Path(path).read_text().split("\n")
    header = text[0].split()
    rows = [line.split() for line in text[1:] if line.strip()]
    try:
        data = numpy.array([[float(v) for v in row] for row in rows])
    except ValueError as error:
        raise ModelError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or len(header) != 1 + 2 * len(names) or data.shape[1] != len(header):
        raise ModelError(f"{path} does not hold a real and an imaginary column for each of {names}")
    result = {"frequency": data[:, 0]}
    for index, name in enumerate(names):
        if header[1 + 2 * index] != name or header[2 + 2 * index] != name:
            raise ModelError(f"{path} has {header[1 + 2 * index]} where {name} was expected")
        result[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return result


# --------------------------------------------------------------------------
# fits
# --------------------------------------------------------------------------

def power_series(offsets, values, window, degree=5):
    """Taylor coefficients about zero offset from a fit within +-window."""
    inside = numpy.abs(offsets) <= window + 1e-12
    if numpy.count_nonzero(inside) < degree + 3:
        raise ModelError(f"too few points within {window} of the operating point")
    return polynomial.polyfit(offsets[inside], values[inside], degree)


def check(name, value, low, high):
    if not (math.isfinite(value) and low < value < high):
        raise ModelError(f"{name} = {value:g} is outside {low:g} to {high:g}: the block run is not at its operating point")
    return value


def operating_point(folder, header, netlist, design, label):
    dc_ohms = {"r_ls": design.series_ohms(design.ls), "r_ld": design.series_ohms(design.ld)}
    log, _ = run("core_op", folder, header, netlist, dict(**PINS[label], **dc_ohms),
                 title=f"core_op_{label}")
    return printed(log, ["vg0", "vsrc0", "vout0", "vso0"])


def sweep_runs(pool, folder, header, netlist, design, label, point):
    """DC, AC and noise runs of the core in one range, started in the pool."""
    params = dict(**PINS[label], **point, c_out=design.cout)
    return {kind: pool.submit(run, f"core_{kind}", folder, header, netlist, params, title=f"core_{kind}_{label}")
            for kind in ("dc", "ac", "noise")}


def fit_range(runs):
    """M1's power series, the admittances and the noise of one range."""
    _, where = runs["dc"].result()
    gate = table(where / "core_dc_gate.txt", ["v-sweep", "m1_a", "out_a", "gate_a"])
    source = table(where / "core_dc_source.txt", ["v-sweep", "m1_a"])
    series = power_series(gate["v-sweep"], gate["m1_a"], GATE_WINDOW)
    out_slope = power_series(gate["v-sweep"], gate["out_a"], GATE_WINDOW)[1]
    gate_slope = power_series(gate["v-sweep"], gate["gate_a"], GATE_WINDOW, degree=1)[1]
    source_slope = power_series(source["v-sweep"], source["m1_a"], SOURCE_WINDOW, degree=3)[1]
    gm = check("gm1", series[1], 1e-3, 1.0)
    share = check("share", out_slope / gm, 0.05, 1.05)
    rb = check("rb", 1 / gate_slope, 1e3, 1e5)

    _, where = runs["ac"].result()
    names = ["y_gate", "y_source_gate", "y_gate_source", "y_source", "y_m1", "y_out", "y_follower", "y_so"]
    grids = [complex_table(where / f"core_ac_{grid}.txt", names) for grid in ("low", "band", "double")]
    ac = {name: numpy.concatenate([grid[name] for grid in grids]) for name in ["frequency"] + names}
    if numpy.any(numpy.diff(ac["frequency"]) <= 0):
        raise ModelError("the AC grids do not rise")
    band = grids[1]["frequency"]

    _, where = runs["noise"].result()
    drain = table(where / "noise_drain.txt", ["frequency", "onoise_spectrum"])
    drain_low = table(where / "noise_drain_low.txt", ["frequency", "onoise_spectrum"])
    follower = table(where / "noise_follower.txt", ["frequency", "onoise_spectrum"])

    core = Range(
        gm=float(gm), a2=float(series[2]), a3=float(series[3]),
        gmb=float(-source_slope - gm), share=float(share),
        gate_offset=[float(v) for v in gate["v-sweep"]],
        m1_current=[float(v) for v in gate["m1_a"]],
        frequency=[float(v) for v in ac["frequency"]],
        y_gate=[complex(v) for v in ac["y_gate"]],
        y_source_gate=[complex(v) for v in ac["y_source_gate"]],
        y_gate_source=[complex(v) for v in ac["y_gate_source"]],
        y_source=[complex(v) for v in ac["y_source"]],
        y_m1=[complex(v) for v in ac["y_m1"]],
        y_out=[complex(v) for v in ac["y_out"]],
        y_follower=[complex(v) for v in ac["y_follower"]],
        y_so=[complex(v) for v in ac["y_so"]],
        noise_drain=[float(v) ** 2 for v in drain["onoise_spectrum"]],
        noise_drain_low=float(drain_low["onoise_spectrum"][0]) ** 2,
        noise_follower=[float(v) ** 2 for v in follower["onoise_spectrum"]],
    )
    if not numpy.allclose(drain["frequency"], band) or not numpy.allclose(follower["frequency"], band):
        raise ModelError("the noise runs are not on the band of the AC run")
    return core, rb, band


def fit(folder, header, netlist, corner, temp_c, design=Design(), ranges=("high", "low"), pool=None):
    """The block runs of the given ranges at one corner, fitted into Parameters.

    The runs go side by side in pool (one of WORKERS threads when none is
    given). The first range sets the operating point of the follower's run.
    """
    if pool is None:
        with ThreadPoolExecutor(WORKERS) as own:
            return fit(folder, header, netlist, corner, temp_c, design, ranges, own)
    folder = Path(folder)

    # operating points first, everything else hangs on them
    points = {name: pool.submit(operating_point, folder, header, netlist, design, name) for name in ranges}
    load_run = pool.submit(run, "load_ac", folder, header, netlist, {}, OUTSIDE_BLOCKS)
    points = {name: future.result() for name, future in points.items()}
    point = points[ranges[0]]
    params = dict(**PINS[ranges[0]], **point, c_out=design.cout)
    follower_run = pool.submit(run, "follower_dc", folder, header, netlist, params)
    runs = {name: sweep_runs(pool, folder, header, netlist, design, name, points[name]) for name in ranges}

    cores = {}
    for name in ranges:
        cores[name], found_rb, found_band = fit_range(runs[name])
        if name == ranges[0]:
            rb, band = found_rb, found_band

    _, where = follower_run.result()
    follower = table(where / "follower_dc.txt", ["v-sweep", "short_a", "load_v"])
    gm4 = check("gm4", power_series(follower["v-sweep"], follower["short_a"], FOLLOWER_WINDOW)[1], 1e-3, 1.0)
    load_voltage = follower["load_v"] - point["vso0"]
    series = power_series(follower["v-sweep"], load_voltage, FOLLOWER_WINDOW)
    check("follower gain", series[1], 0.2, 1.0)

    _, where = load_run.result()
    load = complex_table(where / "load_ac.txt", ["y_load"])
    load_noise = table(where / "noise_load.txt", ["frequency", "onoise_spectrum"])
    if not numpy.allclose(load["frequency"], load_noise["frequency"]):
        raise ModelError("the load's AC and noise runs are not on one frequency grid")
    if load["frequency"].shape != band.shape or not numpy.allclose(load["frequency"], band):
        raise ModelError("the load's runs are not on the band of the core's noise runs")

    farads, ohms = tank_parts(design, load["frequency"], load["y_load"])
    check("tank capacitance", farads, 1e-14, 1e-11)
    check("tank shunt resistance", ohms, 10.0, 1e5)

    return Parameters(
        corner=corner, temp_c=float(temp_c), rb=float(rb), gm4=float(gm4),
        b1=float(series[1]), b3=float(series[3]),
        out_offset=[float(v) for v in follower["v-sweep"]],
        short_current=[float(v) for v in follower["short_a"]],
        load_voltage=[float(v) for v in load_voltage],
        tank_farads=farads, tank_ohms=ohms,
        frequency=[float(v) for v in load["frequency"]],
        noise_load=[float(v) ** 2 for v in load_noise["onoise_spectrum"]],
        high=cores.get("high"), low=cores.get("low"), third=cores.get("third"),
    )


# --------------------------------------------------------------------------
# the whole circuit
# --------------------------------------------------------------------------

def top_without_core(folder):
    """lna_top.sp with its includes left out, so the drawn blocks of the netlist stand in."""
    text = (ROOT / "ip" / "lna_top.sp").read_text()
    kept = [line for line in text.split("\n") if not re.match(r"(?i)^\s*\.include\b", line)]
    path = Path(folder) / "lna_top_joined.sp"
    path.write_text("\n".join(kept))
    return path


def whole_runs(pool, folder, header, netlist, label, joined):
    """S-parameters and noise of lna_top on transistors, started in the pool.

    joined is the file of top_without_core. Each future gives the run's log
    and the folder that holds ip_sp.s2p or ip_noise.txt.
    """
    includes = OUTSIDE_BLOCKS + [PAD, joined]
    sp = pool.submit(run, "ip_sp", folder, header, netlist, PINS[label], includes, f"ip_sp_{label}")
    noise = pool.submit(run, "ip_noise", folder, header, netlist, PINS[label], includes, f"ip_noise_{label}")
    return sp, noise
