# ==========================================================================
# model.py    gain, noise and linearity of lna2g4 from its blocks
# ==========================================================================
"""The amplifier as equations, with the core's parameters from block runs.

The parts outside the drawn core (Cin, Lg, Ls, Ld, Cout, the line loads
and the chip's pad at rfin) enter at their design values in Design. Everything the core
contributes comes from DC, AC and .noise runs of the core alone, gathered
in Parameters by lna.blocks. Signals are phasors at one frequency, in
volts and amperes, with a source EMF of 1 V behind Rs unless said.
"""

import json
import math
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy
from scipy.interpolate import CubicSpline

BOLTZMANN = 1.380649e-23
T0 = 290.0
CENTRE = 2.44e9
BLOCKER_OFFSET = 80e6


class ModelError(Exception):
    pass


# --------------------------------------------------------------------------
# inputs
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    """Parts outside the drawn core, at their design values."""
    lg:          float = 5.2e-9
    ls:          float = 1.37e-9
    ld:          float = 4.0e-9
    cin:         float = 5.0e-12
    cout:        float = 5.0e-12
    q:           float = 8.0
    q_frequency: float = 2.44e9
    loss_tc1:    float = 3.0e-3      # per K, the series loss of ind_q8
    tnom_c:      float = 27.0
    temp_c:      float = 27.0        # the corner's, set by the model bench
    line_gi:     float = 40e-15
    line_gl:     float = 30e-15
    line_sl:     float = 30e-15
    line_out:    float = 30e-15
    pad:         float = 85e-15      # pad metal and its ESD pair, 82 to 88 fF over temperature
    line_rfin:   float = 30e-15      # Cin's bottom plate in the extracted lna_rf
    source_ohms: float = 50.0
    load_ohms:   float = 50.0

    def series_ohms(self, inductance):
        """Loss of a lumped inductor at its Q-frequency value, at temp_c."""
        warming = 1 + self.loss_tc1 * (self.temp_c - self.tnom_c)
        return 2 * math.pi * self.q_frequency * inductance / self.q * warming

    def at_temperature(self, temp_c):
        return replace(self, temp_c=float(temp_c))


@dataclass
class Range:
    """The core in one gain range, fitted from its block runs."""
    gm:               float
    a2:               float
    a3:               float
    gmb:              float
    share:            float
    gate_offset:      list
    m1_current:       list
    frequency:        list
    y_gate:           list
    y_source_gate:    list
    y_gate_source:    list
    y_source:         list
    y_m1:             list
    y_out:            list
    y_follower:       list
    y_so:             list
    noise_drain:      list
    noise_drain_low:  float
    noise_follower:   list


@dataclass
class Parameters:
    """The core and the drain load at one corner."""
    corner:          str
    temp_c:          float
    rb:              float
    gm4:             float
    b1:              float
    b3:              float
    out_offset:      list
    short_current:   list
    load_voltage:    list
    tank_farads:     float
    tank_ohms:       float
    frequency:       list
    noise_load:      list
    high:            Range = None
    low:             Range = None
    third:           Range = None

    def range(self, name):
        core = {"high": self.high, "low": self.low, "third": self.third}[name]
        if core is None:
            raise ModelError(f"the {name} range was not fitted")
        return core


RANGES = ("high", "low", "third")


# --------------------------------------------------------------------------
# elements
# --------------------------------------------------------------------------

def omega(frequency):
    return 2 * math.pi * numpy.asarray(frequency, dtype=float)


def inductor(design, inductance, frequency):
    return 1j * omega(frequency) * inductance + design.series_ohms(inductance)


def capacitor(capacitance, frequency):
    return 1 / (1j * omega(frequency) * capacitance)


def parallel(*impedances):
    return 1 / sum(1 / numpy.asarray(z) for z in impedances)


def at(frequency, grid, values):
    """A block figure at the model's frequency, linear between run points."""
    grid = numpy.asarray(grid, dtype=float)
    values = numpy.asarray(values)
    frequency = numpy.asarray(frequency, dtype=float)
    if numpy.any(frequency < grid[0] - 1) or numpy.any(frequency > grid[-1] + 1):
        raise ModelError(f"{frequency} Hz is outside the block runs ({grid[0]:g} to {grid[-1]:g} Hz)")

    # The runs cover separate bands; refuse a point in a gap between them.
    steps = numpy.diff(grid)
    right = numpy.clip(numpy.searchsorted(grid, frequency), 1, len(grid) - 1)
    on_point = (numpy.abs(grid[right] - frequency) <= 1) | (numpy.abs(grid[right - 1] - frequency) <= 1)
    if numpy.any((steps[right - 1] > 2 * numpy.median(steps) + 1) & ~on_point):
        raise ModelError(f"{frequency} Hz falls between two bands of the block runs")
    if numpy.iscomplexobj(values):
        return numpy.interp(frequency, grid, values.real) + 1j * numpy.interp(frequency, grid, values.imag)
    return numpy.interp(frequency, grid, values)


# --------------------------------------------------------------------------
# input stage
# --------------------------------------------------------------------------

def gate_resistance(parameters, core, frequency):
    """rg: the real part at the gate with source and drain held, Rb taken off."""
    return (1 / (at(frequency, core.frequency, core.y_gate) - 1 / parameters.rb)).real


def gate_capacitance(parameters, core, frequency):
    """Ct, gate to source (Cgs and Cex), from the source current per gate volt held."""
    return -at(frequency, core.frequency, core.y_gate_source).imag / omega(frequency)


def gate_bulk_capacitance(parameters, core, frequency):
    """What the gate sees to ground besides Ct (Cgd to the held cascode, wiring)."""
    return (at(frequency, core.frequency, core.y_gate).imag / omega(frequency)
            - gate_capacitance(parameters, core, frequency))


def transconductance(core, frequency, gm=None):
    """gm1 from the DC sweep, delayed by the phase that the AC run shows.

    The AC run gives y_gate_source - y_source_gate = gm1 exp(-j phi).
    """
    gm = core.gm if gm is None else gm
    rf = at(frequency, core.frequency, core.y_gate_source) - at(frequency, core.frequency, core.y_source_gate)
    return gm * numpy.exp(1j * numpy.angle(rf))


def source_bulk_capacitance(core, frequency):
    """Csb: y_source less gm1, gmb and Ct, imaginary part."""
    rest = (at(frequency, core.frequency, core.y_source) - transconductance(core, frequency)
            + at(frequency, core.frequency, core.y_gate_source))
    return rest.imag / omega(frequency)


def source_impedance(design, core, frequency):
    """Ls with the line load and M1's Csb across it."""
    capacitance = design.line_sl + source_bulk_capacitance(core, frequency)
    return 1 / (1 / inductor(design, design.ls, frequency) + 1j * omega(frequency) * capacitance)


def core_input_impedance(design, parameters, core, frequency, gm=None):
    """rg + 1/(jwCt) + Zs (1 + gm/(jwCt)) / (1 + gmb Zs).

    At resonance the last term gives the real part gm1 Ls / Ct.
    """
    gm = transconductance(core, frequency, gm)
    ct = gate_capacitance(parameters, core, frequency)
    zs = source_impedance(design, core, frequency)
    feedback = gm / (1j * omega(frequency) * ct)
    return (gate_resistance(parameters, core, frequency) + 1 / (1j * omega(frequency) * ct)
            + zs * (1 + feedback) / (1 + core.gmb * zs))


def gate_admittance_to_ground(design, parameters, core, frequency):
    """Line load, Cgb and Rb at the gate, Rb's far end decoupled."""
    capacitance = design.line_gl + gate_bulk_capacitance(parameters, core, frequency)
    return 1j * omega(frequency) * capacitance + 1 / parameters.rb


def source_thevenin(design, parameters, core, frequency):
    """The source, the pad, Cin, Lg, the line loads and Rb seen from M1's gate.

    Returns the Thevenin impedance and the gains from the source EMF and
    from an EMF in series with Lg to the Thevenin EMF.
    """
    z_pad = 1 / (1 / design.source_ohms + 1j * omega(frequency) * (design.pad + design.line_rfin))
    gain_pad = z_pad / design.source_ohms
    z_source = z_pad + capacitor(design.cin, frequency)
    z_input_node = 1 / (1 / z_source + 1j * omega(frequency) * design.line_gi)
    gain_input_node = gain_pad * z_input_node / z_source
    z_lg = z_input_node + inductor(design, design.lg, frequency)
    z_thevenin = 1 / (1 / z_lg + gate_admittance_to_ground(design, parameters, core, frequency))
    gain_lg = z_thevenin / z_lg
    return z_thevenin, gain_input_node * gain_lg, gain_lg


def input_impedance(design, parameters, core, frequency):
    """Zin at rfin: the pad across Cin, then the line load at the input node, then Lg and the gate."""
    z_gate = parallel(1 / gate_admittance_to_ground(design, parameters, core, frequency),
                      core_input_impedance(design, parameters, core, frequency))
    beyond_cin = 1 / (1j * omega(frequency) * design.line_gi + 1 / (inductor(design, design.lg, frequency) + z_gate))
    return 1 / (1j * omega(frequency) * (design.pad + design.line_rfin)
                + 1 / (capacitor(design.cin, frequency) + beyond_cin))


def reflection(design, parameters, core, frequency):
    z = input_impedance(design, parameters, core, frequency)
    return (z - design.source_ohms) / (z + design.source_ohms)


def input_stage(design, parameters, core, frequency, gate_emf=0.0, source_emf=0.0,
                drain_noise=0.0, gm=None):
    """Gate current and M1 drain current for EMFs in the gate loop and in Ls.

    gate_emf is the Thevenin EMF at the gate (with rg's own EMF added),
    source_emf an EMF in series with Ls, drain_noise a current from drain
    to source inside M1. Solves
        gate_emf   = (Zth + rg + 1/(jwCt)) ig + vs
        vs         = Zs (ig + id) + source_emf
        id         = gm ig/(jwCt) - gmb vs + drain_noise
    """
    gm = transconductance(core, frequency, gm)
    z_thevenin, _, _ = source_thevenin(design, parameters, core, frequency)
    ct = gate_capacitance(parameters, core, frequency)
    zs = source_impedance(design, core, frequency)
    feedback = gm / (1j * omega(frequency) * ct)
    body = 1 + core.gmb * zs
    loop = (z_thevenin + gate_resistance(parameters, core, frequency) + 1 / (1j * omega(frequency) * ct)
            + zs * (1 + feedback) / body)
    gate_current = (gate_emf - source_emf - zs * (drain_noise - core.gmb * source_emf) / body) / loop
    drain_current = (gate_current * (feedback - core.gmb * zs) - core.gmb * source_emf + drain_noise) / body
    return gate_current, drain_current


def gate_source_voltage(parameters, core, frequency, gate_current):
    return gate_current / (1j * omega(frequency) * gate_capacitance(parameters, core, frequency))


# --------------------------------------------------------------------------
# cascode, steering and drain load
# --------------------------------------------------------------------------

def cascode_transfer(core, frequency):
    """Share of M1's drain current reaching out, y_m1 over M1's own RF
    transconductance. At low frequency it is the steering share of the DC
    sweep; above, the capacitance at x takes its part."""
    rf = at(frequency, core.frequency, core.y_gate_source) - at(frequency, core.frequency, core.y_source_gate)
    return at(frequency, core.frequency, core.y_m1) / rf


def tank_parts(design, frequency, admittance):
    """Ct and Rp of the drain load: its admittance less that of Ld, averaged over the run's band."""
    rest = numpy.asarray(admittance) - 1 / inductor(design, design.ld, frequency)
    return float(numpy.mean(rest.imag / omega(frequency))), float(1 / numpy.mean(rest.real))


def tank_admittance(design, parameters, frequency):
    """Ld of design with the Ct and Rp of the load's block run."""
    return (1 / inductor(design, design.ld, frequency) + 1j * omega(frequency) * parameters.tank_farads
            + 1 / parameters.tank_ohms)


def drain_node_impedance(design, parameters, core, frequency):
    """The tank, the line load and the core at out (cascode output, follower input)."""
    return 1 / (tank_admittance(design, parameters, frequency) + at(frequency, core.frequency, core.y_out)
                + 1j * omega(frequency) * design.line_out)


# --------------------------------------------------------------------------
# follower
# --------------------------------------------------------------------------

def follower_transconductance(parameters, core, frequency):
    """gm4 from the DC sweep, with the gate-source feedthrough of the AC run."""
    feedthrough = at(frequency, core.frequency, core.y_follower).imag
    return parameters.gm4 + 1j * feedthrough


def follower_gain(design, parameters, core, frequency):
    """Load voltage over out: gm4 into y_so and Cout with the 50 ohm load."""
    series = capacitor(design.cout, frequency) + design.load_ohms
    so = follower_transconductance(parameters, core, frequency) / (
        at(frequency, core.frequency, core.y_so) + 1 / series)
    return so * design.load_ohms / series


# --------------------------------------------------------------------------
# gain
# --------------------------------------------------------------------------

def drain_to_load(design, parameters, core, frequency):
    """Load voltage per ampere of M1 drain current."""
    return (-cascode_transfer(core, frequency) * drain_node_impedance(design, parameters, core, frequency)
            * follower_gain(design, parameters, core, frequency))


def load_voltage(design, parameters, core, frequency, gm=None):
    """Load voltage per volt of source EMF."""
    _, gain_source, _ = source_thevenin(design, parameters, core, frequency)
    _, drain = input_stage(design, parameters, core, frequency, gate_emf=gain_source, gm=gm)
    return drain * drain_to_load(design, parameters, core, frequency)


def s21(design, parameters, core, frequency, gm=None):
    return 2 * load_voltage(design, parameters, core, frequency, gm)


def decibels(value):
    return 20 * numpy.log10(numpy.abs(value))


# --------------------------------------------------------------------------
# noise
# --------------------------------------------------------------------------

def noise_terms(design, parameters, core, frequency):
    """F - 1 as named terms, each a noise power at the load over that of
    the source (4 k T0 Rs). Gate-induced noise of M1 is not included."""
    kt = BOLTZMANN * (parameters.temp_c + 273.15)
    _, gain_source, gain_lg = source_thevenin(design, parameters, core, frequency)
    z_thevenin, _, _ = source_thevenin(design, parameters, core, frequency)
    to_load = drain_to_load(design, parameters, core, frequency)
    out_to_load = (drain_node_impedance(design, parameters, core, frequency)
                   * follower_gain(design, parameters, core, frequency))

    def through_input(**sources):
        return numpy.abs(input_stage(design, parameters, core, frequency, **sources)[1] * to_load) ** 2

    source = 4 * BOLTZMANN * T0 * design.source_ohms * through_input(gate_emf=gain_source)
    transfer = numpy.abs(cascode_transfer(core, frequency)) ** 2
    m1_density = core.noise_drain_low / abs(core.share) ** 2
    at_out = numpy.asarray(at(frequency, parameters.frequency, core.noise_drain))
    terms = {
        "lg": 4 * kt * design.series_ohms(design.lg) * through_input(gate_emf=gain_lg),
        "gate_resistance": 4 * kt * gate_resistance(parameters, core, frequency) * through_input(gate_emf=1.0),
        "m1": m1_density * through_input(drain_noise=1.0),
        "ls_rb": (4 * kt * design.series_ohms(design.ls) * through_input(source_emf=1.0)
                  + 4 * kt / parameters.rb * through_input(gate_emf=z_thevenin)),
        "cascode": (at_out - m1_density * abs(core.share) ** 2 * transfer) * numpy.abs(out_to_load) ** 2,
        "load": at(frequency, parameters.frequency, parameters.noise_load) * numpy.abs(out_to_load) ** 2,
        "follower": at(frequency, parameters.frequency, core.noise_follower),
    }
    return {name: value / source for name, value in terms.items()}


def noise_figure_db(design, parameters, core, frequency):
    return 10 * numpy.log10(1 + sum(noise_terms(design, parameters, core, frequency).values()))


def friis(stages):
    """Noise factor of a cascade from (gain, noise factor) pairs, gains as power ratios."""
    total, gain = 0.0, 1.0
    for index, (stage_gain, factor) in enumerate(stages):
        total += factor if index == 0 else (factor - 1) / gain
        gain *= stage_gain
    return total


def worst(values, larger_is_worse=True):
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or numpy.any(~numpy.isfinite(values)):
        raise ModelError("no finite value to pick the worst from")
    return float(numpy.max(values) if larger_is_worse else numpy.min(values))


# --------------------------------------------------------------------------
# third-order intercept
# --------------------------------------------------------------------------

def cubic_iip3_amplitude(a1, a3):
    """Input amplitude at which a1 x + a3 x^3 has its IM3 equal to the tones."""
    if a3 == 0 or a1 == 0:
        raise ModelError("a1 and a3 must both be nonzero")
    return math.sqrt(4 / 3 * abs(a1 / a3))


def cascade_iip3(*amplitudes):
    """Input IP3 of stages referred to one input, adding in phase (the worse case)."""
    if not amplitudes or any(a <= 0 for a in amplitudes):
        raise ModelError("every referred IP3 must be positive")
    return 1 / math.sqrt(sum(1 / a ** 2 for a in amplitudes))


def emf_amplitude(dbm, ohms=50.0):
    return math.sqrt(8 * ohms * 1e-3 * 10 ** (dbm / 10))


def available_dbm(emf, ohms=50.0):
    return 10 * math.log10(emf ** 2 / (8 * ohms) / 1e-3)


def gate_feedback(design, parameters, core, frequency):
    """F: gate-source voltage per ampere made inside M1 from drain to source.

    Through Ls and the input network it is about -Zs / (1 + gm Zs) at low
    frequency; the lowest block run (10 MHz) stands in for DC.
    """
    gate, _ = input_stage(design, parameters, core, frequency, drain_noise=1.0)
    return gate_source_voltage(parameters, core, frequency, gate)


def second_order_share(design, parameters, core, *frequencies):
    """(2/3) a2^2 times the sum of F at the frequencies where a2 products form.

    An a2 product fed back to the gate mixes once more with the signal
    through a2, so it acts as a third-order term added to a3.
    """
    return 2 / 3 * core.a2 ** 2 * sum(gate_feedback(design, parameters, core, f) for f in frequencies)


def two_tone_a3(design, parameters, core, frequency=CENTRE, spacing=20e6):
    """a3 + (2/3) a2^2 (2 F(spacing) + F(2 f)), for the IM3 of two tones."""
    lowest = core.frequency[0]
    return core.a3 + second_order_share(design, parameters, core, max(spacing, lowest), max(spacing, lowest),
                                        2 * frequency)


def iip3_dbm(design, parameters, core, frequency=CENTRE):
    """M1's a3, with the a2 products that Ls and the input return to the gate,
    acting inside the degeneration loop, then the follower's b3.

    IM3 current made in M1 returns to the load as a drain-to-source current
    does.
    """
    _, gain_source, _ = source_thevenin(design, parameters, core, frequency)
    gate, drain = input_stage(design, parameters, core, frequency, gate_emf=gain_source)
    vgs = abs(gate_source_voltage(parameters, core, frequency, gate))
    _, internal = input_stage(design, parameters, core, frequency, drain_noise=1.0)
    a3 = abs(two_tone_a3(design, parameters, core, frequency))
    m1 = math.sqrt(4 / 3 * abs(drain) / (a3 * abs(internal) * vgs ** 3))
    out = abs(drain * cascode_transfer(core, frequency) * drain_node_impedance(design, parameters, core, frequency))
    follower = cubic_iip3_amplitude(parameters.b1, parameters.b3) / out
    return available_dbm(cascade_iip3(m1, follower), design.source_ohms)


# --------------------------------------------------------------------------
# large signals
# --------------------------------------------------------------------------

def curve(offsets, values):
    offsets = numpy.asarray(offsets, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if offsets.size < 8 or offsets.size != values.size or numpy.any(numpy.diff(offsets) <= 0):
        raise ModelError("a transfer curve needs eight or more points on a rising grid")
    return CubicSpline(offsets, values)


def describing_gain(transfer, amplitude, points=256):
    """Fundamental out over amplitude in, for a cosine about zero offset."""
    if amplitude <= 0:
        return float(transfer(0.0, 1))
    lowest, highest = transfer.x[0], transfer.x[-1]
    if amplitude > min(-lowest, highest):
        raise ModelError(f"swing {amplitude:.3g} is outside the swept curve")
    angle = 2 * math.pi * numpy.arange(points) / points
    return float(2 * numpy.mean(transfer(amplitude * numpy.cos(angle)) * numpy.cos(angle)) / amplitude)


def incremental_gain(transfer, amplitude, points=256):
    """Small-signal slope averaged over the swing of a large cosine."""
    lowest, highest = transfer.x[0], transfer.x[-1]
    if amplitude > min(-lowest, highest):
        raise ModelError(f"swing {amplitude:.3g} is outside the swept curve")
    angle = 2 * math.pi * numpy.arange(points) / points
    return float(numpy.mean(transfer(amplitude * numpy.cos(angle), 1)))


def m1_transfer(core):
    return curve(core.gate_offset, core.m1_current)


def body_factor(parameters, load_ohms):
    """eta in i4 = I(out - eta so): the loaded slope b1 = gm4 R / (1 + eta gm4 R)."""
    product = parameters.gm4 * load_ohms
    return (product / parameters.b1 - 1) / product


def follower_waveform(parameters, out, load_ohms, iterations=40):
    """so, less its coupling capacitor's level, for the waveform out at M4's gate.

    M4 carries the sink current plus I(u), the current of the shorted sweep,
    with u = out - eta so. The load is AC-coupled, so the capacitor settles
    where the load's mean current is zero, and I(u) cannot fall below minus
    the sink current. Both unknowns are bisected a fixed number of times.
    """
    shorted = curve(parameters.out_offset, parameters.short_current)
    lowest, highest = shorted.x[0], shorted.x[-1]
    eta = body_factor(parameters, load_ohms)
    out = numpy.asarray(out, dtype=float)

    def so_for(level):
        low = numpy.full(out.shape, -2.0)
        high = numpy.full(out.shape, 2.0)
        for _ in range(iterations):
            middle = (low + high) / 2
            gate = numpy.clip(out - eta * middle, lowest, highest)
            excess = shorted(gate) - (middle - level) / load_ohms
            low = numpy.where(excess > 0, middle, low)
            high = numpy.where(excess > 0, high, middle)
        return (low + high) / 2

    low, high = -1.0, 1.0
    for _ in range(iterations):
        level = (low + high) / 2
        if numpy.mean(so_for(level) - level) > 0:
            low = level
        else:
            high = level
    level = (low + high) / 2
    so = so_for(level)
    gate = out - eta * so
    if numpy.any(gate < lowest) and numpy.any(gate > highest):
        raise ModelError("the follower's swing is outside the swept curve")
    slope = shorted(numpy.clip(gate, lowest, highest), 1)
    return so - level, slope / (1 / load_ohms + eta * slope)


_SMALL_SIGNAL = {}


def follower_small_signal(parameters, load_ohms):
    """The follower's small-signal gain, kept for the parameters in hand."""
    key = (id(parameters), load_ohms)
    kept = _SMALL_SIGNAL.get(key)
    if kept is None or kept[0] is not parameters:
        kept = (parameters, follower_waveform(parameters, numpy.zeros(1), load_ohms)[1][0])
        _SMALL_SIGNAL[key] = kept
    return kept[1]


def follower_large_signal(parameters, amplitude, load_ohms, points=256):
    """Describing gain of the follower and its small-signal gain averaged over
    the swing, both over its small-signal gain."""
    angle = 2 * math.pi * numpy.arange(points) / points
    small = follower_small_signal(parameters, load_ohms)
    load, slope = follower_waveform(parameters, amplitude * numpy.cos(angle), load_ohms)
    fundamental = 2 * numpy.mean(load * numpy.cos(angle)) / amplitude if amplitude > 0 else small
    return float(fundamental / small), float(numpy.mean(slope) / small)


def large_signal_gm(design, parameters, core, frequency, emf, iterations=30):
    """M1's describing-function gm for a tone of EMF amplitude emf.

    The DC curve gives the static part; the a2 products returned to the
    gate at DC and 2f add (3/4)(2/3) a2^2 (2 F(0) + F(2f)) v^2. The swing at
    the gate depends on gm through the degeneration, so the two are
    iterated a fixed number of times.
    """
    transfer = m1_transfer(core)
    scale = core.gm / float(transfer(0.0, 1))
    lowest = core.frequency[0]
    interaction = 3 / 4 * second_order_share(design, parameters, core, lowest, lowest, 2 * frequency)
    _, gain_source, _ = source_thevenin(design, parameters, core, frequency)
    gm = core.gm
    for _ in range(iterations):
        gate, _ = input_stage(design, parameters, core, frequency, gate_emf=gain_source * emf, gm=gm)
        swing = float(abs(gate_source_voltage(parameters, core, frequency, gate)))
        gm = scale * describing_gain(transfer, swing) + interaction * swing ** 2
    return gm


def out_swing(design, parameters, core, frequency, emf, gm):
    _, gain_source, _ = source_thevenin(design, parameters, core, frequency)
    _, drain = input_stage(design, parameters, core, frequency, gate_emf=gain_source * emf, gm=gm)
    return float(abs(drain * cascode_transfer(core, frequency)
                     * drain_node_impedance(design, parameters, core, frequency)))


def compressed_gain_db(design, parameters, core, dbm, frequency=CENTRE):
    """Transducer gain of one tone at available power dbm."""
    emf = emf_amplitude(dbm, design.source_ohms)
    gm = large_signal_gm(design, parameters, core, frequency, emf)
    ratio, _ = follower_large_signal(parameters, out_swing(design, parameters, core, frequency, emf, gm),
                                     design.load_ohms)
    return float(decibels(s21(design, parameters, core, frequency, gm)) + 20 * math.log10(ratio))


def desensitised_gain_db(design, parameters, core, blocker_dbm, frequency=CENTRE, offset=BLOCKER_OFFSET):
    """Small-signal gain at frequency beside a blocker offset above it.

    M1's slope is averaged over the blocker's swing, and the a2 products of
    wanted and blocker returned to the gate (at DC, the offset and the sum)
    add (3/2)(2/3) a2^2 (F(0) + F(offset) + F(sum)) B^2.
    """
    blocker = frequency + offset
    emf = emf_amplitude(blocker_dbm, design.source_ohms)
    gm_blocker = large_signal_gm(design, parameters, core, blocker, emf)
    _, gain_source, _ = source_thevenin(design, parameters, core, blocker)
    gate, _ = input_stage(design, parameters, core, blocker, gate_emf=gain_source * emf, gm=gm_blocker)
    swing = float(abs(gate_source_voltage(parameters, core, blocker, gate)))
    transfer = m1_transfer(core)
    lowest = core.frequency[0]
    interaction = 3 / 2 * second_order_share(design, parameters, core, lowest, max(offset, lowest),
                                             frequency + blocker)
    gm = core.gm * incremental_gain(transfer, swing) / float(transfer(0.0, 1)) + interaction * swing ** 2
    _, ratio = follower_large_signal(parameters, out_swing(design, parameters, core, blocker, emf, gm_blocker),
                                     design.load_ohms)
    return float(decibels(s21(design, parameters, core, frequency, gm)) + 20 * math.log10(ratio))


def sweep(gain_at, levels, small_signal, drop):
    """Gains on the level grid, up to the first that has fallen by drop dB."""
    swept, gains = [], []
    for level in levels:
        swept.append(float(level))
        gains.append(gain_at(level))
        if small_signal - gains[-1] >= drop:
            break
    return swept, gains


def level_for_drop(levels, gains, small_signal, drop):
    """The first level at which the gain has fallen by drop dB, between grid points."""
    levels = numpy.asarray(levels, dtype=float)
    fall = small_signal - numpy.asarray(gains, dtype=float)
    if numpy.any(numpy.diff(levels) <= 0):
        raise ModelError("levels must rise")
    beyond = numpy.nonzero(fall >= drop)[0]
    if beyond.size == 0:
        raise ModelError(f"the gain never falls by {drop} dB up to {levels[-1]} dBm")
    index = beyond[0]
    if index == 0:
        raise ModelError(f"the gain has already fallen by {drop} dB at {levels[0]} dBm")
    return float(numpy.interp(drop, fall[index - 1:index + 1], levels[index - 1:index + 1]))


# --------------------------------------------------------------------------
# parameter files
# --------------------------------------------------------------------------

def _plain(value):
    if isinstance(value, complex):
        return [value.real, value.imag]
    if isinstance(value, list) and value and isinstance(value[0], complex):
        return [[v.real, v.imag] for v in value]
    return value


def save(parameters, path):
    data = asdict(parameters)
    for key in RANGES:
        if data[key] is not None:
            data[key] = {name: _plain(value) for name, value in data[key].items()}
    data = {name: _plain(value) for name, value in data.items()}
    with open(path, "w") as stream:
        json.dump(data, stream, indent=1)


COMPLEX = {"y_gate", "y_source_gate", "y_gate_source", "y_source", "y_m1", "y_out", "y_follower", "y_so"}


def _read(cls, data):
    known = {f.name for f in fields(cls)}
    missing = known - set(data)
    if missing:
        raise ModelError(f"parameters lack {', '.join(sorted(missing))}")
    unknown = set(data) - known
    if unknown:
        raise ModelError(f"unknown parameters {', '.join(sorted(unknown))}")
    values = {}
    for name in known:
        value = data[name]
        try:
            if name in RANGES:
                value = None if value is None else _read(Range, value)
            elif name == "corner":
                value = str(value)
            elif name in COMPLEX and isinstance(value, list) and value and isinstance(value[0], list):
                value = [complex(float(re), float(im)) for re, im in value]
            elif name in COMPLEX:
                value = complex(float(value[0]), float(value[1]))
            elif isinstance(value, list):
                value = [float(v) for v in value]
                if not all(math.isfinite(v) for v in value):
                    raise ValueError
            else:
                value = float(value)
                if not math.isfinite(value):
                    raise ValueError
        except (TypeError, ValueError, IndexError) as error:
            raise ModelError(f"parameter {name} is garbled") from error
        values[name] = value
    return cls(**values)


def load(path):
    try:
        with open(path) as stream:
            data = json.load(stream)
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read parameters from {path}: {error}") from error
    return _read(Parameters, data)


def load_run(folder):
    """Parameters of a sign-off run's corner folders model and model_vlg, joined.

    folder is spec/model/CORNER; the third range comes from the bench
    model_vlg beside it.
    """
    folder = Path(folder)
    parameters = load(folder / "model_parameters.json")
    third = load(folder.parent.parent / "model_vlg" / folder.name / "model_parameters.json")
    return replace(parameters, third=third.third)


def figures_of_run(folder):
    """The figures of the benches model and model_vlg at one corner, joined."""
    folder = Path(folder)
    figures = {}
    for bench in ("model", "model_vlg"):
        path = folder.parent.parent / bench / folder.name / "model_figures.json"
        try:
            found = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"cannot read figures from {path}: {error}") from error
        found.pop("s21_err_db", None)
        figures.update(found)
    return figures

