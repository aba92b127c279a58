# ==========================================================================
# ripple.py    low-gain gain and its supply-ripple sidebands
# ==========================================================================
"""Carrier gain, ripple sidebands and their AM and PM parts, printed as 'name = value'.

    python3 -m lna.ripple RIPPLE.txt --pin-dbm -40 --carrier 2.44e9 --ripple-frequency 10e6 --start 600e-9 --stop 700e-9
"""

import argparse
import math
import sys

import numpy

from lna.measure import MeasureError, in_run_folder, print_figures, read_table, transducer_gain_db, uniform
from lna.model import emf_amplitude


# --------------------------------------------------------------------------
# complex amplitudes
# --------------------------------------------------------------------------

def complex_amplitudes(time, signal, frequencies, start, stop):
    """Complex amplitude c of each tone, the signal holding |c| cos(2 pi f t + arg c).

    Every tone is projected on one uniform grid over [start, stop), which
    must hold a whole number of periods of each of them.
    """
    length = stop - start
    if length <= 0:
        raise MeasureError(f"the window from {start:g} to {stop:g} s is empty")
    for frequency in frequencies:
        periods = length * frequency
        if abs(periods - round(periods)) > 1e-3:
            raise MeasureError(f"the window holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    points = max(4096, int(40 * length * max(frequencies)))
    grid, sampled = uniform(time, signal, start, stop, points)
    return [complex(2 * numpy.mean(sampled * numpy.exp(-2j * math.pi * frequency * grid)))
            for frequency in frequencies]


# --------------------------------------------------------------------------
# modulation
# --------------------------------------------------------------------------

def modulation(carrier, lower, upper):
    """(AM index, PM deviation in rad) from the carrier and its two sidebands.

    Relative to the carrier, an AM index m gives sidebands u = l* = (m/2) e^(j theta)
    and a PM deviation b gives u = -l* = (b/2) e^(j psi), so m = |u + l*| and
    b = |u - l*| for any mix of the two.
    """
    # Both readings hold for small modulation only, and a dead output gives
    # three tones of rounding noise, so the carrier must lead by 20 dB.
    if abs(carrier) <= 10 * max(abs(lower), abs(upper)):
        raise MeasureError("the carrier stands less than 20 dB above its sidebands")
    upper_relative = upper / carrier
    lower_relative = lower / carrier
    am_index = abs(upper_relative + lower_relative.conjugate())
    pm_deviation = abs(upper_relative - lower_relative.conjugate())
    return am_index, pm_deviation


def relative_db(amplitude, reference):
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(amplitude / reference)


def ripple_figures(time, output, supply, pin_dbm, carrier_frequency, ripple_frequency, start, stop):
    frequencies = [carrier_frequency, carrier_frequency - ripple_frequency, carrier_frequency + ripple_frequency]
    carrier, lower, upper = complex_amplitudes(time, output, frequencies, start, stop)
    (ripple,) = complex_amplitudes(time, supply, [ripple_frequency], start, stop)
    am_index, pm_deviation = modulation(carrier, lower, upper)

    # The figures are not scaled to the ripple. The deck applies 10 mV, and
    # ripple_mv shows what reached vdd.
    emf = emf_amplitude(pin_dbm)
    return {
        "lg_gain_db":         transducer_gain_db(abs(carrier), emf),
        "sideband_lower_dbc": relative_db(abs(lower), abs(carrier)),
        "sideband_upper_dbc": relative_db(abs(upper), abs(carrier)),
        "am_db_per_10mv":     20 * math.log10(1 + am_index),
        "pm_deg_per_10mv":    math.degrees(pm_deviation),
        "ripple_mv":          1e3 * abs(ripple),
    }


def table_figures(path, pin_dbm, carrier_frequency, ripple_frequency, start, stop):
    data = read_table(path, ["time", "v(rfout)", "v(vdd)"])
    return ripple_figures(data["time"], data["v(rfout)"], data["v(vdd)"], pin_dbm,
                          carrier_frequency, ripple_frequency, start, stop)


# --------------------------------------------------------------------------
# command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="lna.ripple")
    parser.add_argument("table")
    parser.add_argument("--pin-dbm", type=float, required=True)
    parser.add_argument("--carrier", type=float, required=True)
    parser.add_argument("--ripple-frequency", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    arguments = parser.parse_args(argv)

    try:
        figures = table_figures(in_run_folder(arguments.table), arguments.pin_dbm, arguments.carrier,
                                arguments.ripple_frequency, arguments.start, arguments.stop)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 2
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
