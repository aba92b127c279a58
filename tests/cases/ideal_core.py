# ==========================================================================
# ideal_core.py    model parameters of a textbook input stage
# ==========================================================================
"""Parameters as block runs of an ideal core would give them.

M1 is gm, Ct and nothing else: no gate resistance, no Cgd, no source or
body capacitance, no body effect, all of its drain current at out. The
follower is an ideal unity buffer, the load a pure Rp. M1's transfer is
the cubic gm v + a3 v^3 and the follower's b1 v + b3 v^3.
"""
import numpy

from lna.model import Parameters, Range

BAND = list(numpy.linspace(2.40e9, 2.56e9, 17))
FREQUENCY = list(numpy.linspace(10e6, 80e6, 8)) + BAND + list(numpy.linspace(4.80e9, 5.12e9, 17))


def cubic(offsets, a1, a3):
    return [a1 * v + a3 * v ** 3 for v in offsets]


def ideal_range(gm=0.03, ct=0.8e-12, a2=0.0, a3=-0.2, share=1.0, rb=1e9):
    omega = 2 * numpy.pi * numpy.array(FREQUENCY)
    offsets = list(numpy.linspace(-0.6, 0.6, 601))
    return Range(
        gm=gm, a2=a2, a3=a3, gmb=0.0, share=share,
        gate_offset=offsets, m1_current=cubic(offsets, gm, a3),
        frequency=FREQUENCY,
        y_gate=[complex(1 / rb, w * ct) for w in omega],
        y_source_gate=[complex(-gm, -w * ct) for w in omega],
        y_gate_source=[complex(0.0, -w * ct) for w in omega],
        y_source=[complex(gm, w * ct) for w in omega],
        y_m1=[complex(gm * share, 0.0) for _ in omega],
        y_out=[0j for _ in omega],
        y_follower=[0j for _ in omega],
        y_so=[0j for _ in omega],
        noise_drain=[1e-22 for _ in BAND],
        noise_drain_low=1e-22,
        noise_follower=[0.0 for _ in BAND],
    )


def ideal_parameters(rp=500.0, ct_tank=0.5e-12, b1=1.0, b3=-0.5, **core):
    """Unity follower: gm4 is huge and y_so is gm4, so so follows out."""
    rb = core.get("rb", 1e9)
    offsets = list(numpy.linspace(-1.0, 1.0, 1001))
    high = ideal_range(**core)
    high.y_so = [complex(1e6, 0.0) for _ in FREQUENCY]
    return Parameters(
        corner="ideal", temp_c=16.85, rb=rb, gm4=1e6, b1=b1, b3=b3,
        out_offset=offsets, short_current=[1e6 * v for v in offsets], load_voltage=cubic(offsets, b1, b3),
        tank_farads=ct_tank, tank_ohms=rp,
        frequency=BAND,
        noise_load=[0.0 for _ in BAND],
        high=high, low=high, third=high,
    )
