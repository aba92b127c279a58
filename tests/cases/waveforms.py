# ==========================================================================
# waveforms.py    transient test signals with known answers
# ==========================================================================
import numpy


def two_tone(fundamental, lower_im3, upper_im3, f1=2.44e9, f2=2.46e9, stop=70e-9, step=1e-12):
    """Two tones of one amplitude and their third-order products, sampled unevenly."""
    time = numpy.arange(0, stop + step, step)
    time[1:-1] += 0.3 * step * numpy.sin(numpy.arange(1, len(time) - 1))
    signal = (fundamental * numpy.cos(2 * numpy.pi * f1 * time)
              + fundamental * numpy.cos(2 * numpy.pi * f2 * time + 0.4)
              + lower_im3 * numpy.cos(2 * numpy.pi * (2 * f1 - f2) * time + 1.1)
              + upper_im3 * numpy.cos(2 * numpy.pi * (2 * f2 - f1) * time - 0.7)
              + 0.3)
    return time, signal


def range_switch(high, low, switch=450e-9, f0=2.44e9, stop=600e-9, step=2e-12):
    """A tone whose amplitude drops at the switch, over a slowly moving DC level."""
    time = numpy.arange(0, stop + step, step)
    amplitude = numpy.where(time < switch, high, low)
    signal = amplitude * numpy.sin(2 * numpy.pi * f0 * time) + 0.5 + 1e6 * time * 1e-3
    return time, signal


def write(path, time, signal):
    with open(path, "w") as out:
        out.write(" time            v(rfout)\n")
        for moment, value in zip(time, signal):
            out.write(f" {moment:.12e}  {value:.12e}\n")
