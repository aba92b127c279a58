# ==========================================================================
# passives.py    resistors and MIM capacitors on one vss plate
# ==========================================================================
from dataclasses import dataclass

import gdstk

from layout import kit

# --------------------------------------------------------------------------
# floorplan (um)
# --------------------------------------------------------------------------
SLOTS      = (2.2, 4.6, 7.0)   # resistor bodies, left edges
X_TIE      = 9.2               # ptap strip
X_CAPS     = 11.0              # left edge of the Metal5 plates
Y_CAPS     = 2.4               # bottom of the lower row of plates
ENCLOSURE  = 0.6               # Metal5 around MIM
GAP        = 1.8               # between MIMs
PORT       = 1.2
WIRE       = 0.3


@dataclass
class Plan:
    """One block of resistors in a left column and MIMs in two rows."""
    name:       str
    height:     float
    devices:    dict      # cell name: (PCell, parameters)
    lower_row:  tuple     # (device, MIM side, top-plate net), left to right
    upper_row:  tuple
    resistors:  tuple     # (device, slot, body bottom, body length, bottom net, top net)
    strip_lines: dict     # Metal2 line in the edge strips, one per top-plate net
    tie_taps:   tuple     # vss taps from the ptap strip to the plates
    left_vss:   tuple
    right_vss:  tuple


def rppd(length, bends=0):
    return ("rppd", {"w": "1u", "l": f"{length:g}u", "b": str(bends), "ps": "0.18u"})


def cmim(side):
    return ("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"})


# bias resistors and the gate filters of the cascode's fixed and high-gain groups
BIAS = Plan(
    name="passives",
    height=106.6,
    devices={
        "passives_rb": rppd(28.6),
        "passives_rc": rppd(38.2),
        "passives_rs": rppd(3.6),
        "passives_rh": rppd(17.2),
        "passives_rf": rppd(17.2),
        "passives_cr": cmim(25.8),
        "passives_cc": cmim(36.5),
        "passives_cs": cmim(44.7),
        "passives_ch": cmim(54.1),
        "passives_cf": cmim(54.1),
        "passives_tie": ("ptap1", {"w": "1u", "l": "98u"}),
    },
    lower_row=(("passives_cr", 25.8, "rd"),
               ("passives_cc", 36.5, "vcas"),
               ("passives_cs", 44.7, "vsth")),
    upper_row=(("passives_ch", 54.1, "vsh"),
               ("passives_cf", 54.1, "vst")),
    # Rs sits below the top of Rc, whose head is switched (rctop) and no
    # longer shares the vdd line.
    resistors=(("passives_rb", 0, 3.6, 28.6, "rd", "g"),
               ("passives_rc", 1, 3.6, 38.2, "vcas", "rctop"),
               ("passives_rs", 2, 32.0, 3.6, "vsth", "vdd"),
               ("passives_rh", 0, 85.2, 17.2, "drvsh", "vsh"),
               ("passives_rf", 1, 83.2, 17.2, "drvst", "vst")),
    strip_lines={"rd": 0.15, "vcas": 0.7, "vsth": 1.25, "vsh": 106.6 - 1.4, "vst": 106.6 - 0.6},
    tie_taps=(15.0, 70.0, 95.0),
    left_vss=(15.0, 70.0),
    right_vss=(20.0, 75.0),
)


# gate filters of the pair of seven, and the delay ahead of its driver
# The 160 um delay resistor is drawn as two 80 um halves in series (dlm).
FILTERS = Plan(
    name="filters",
    height=152.0,
    devices={
        "filters_rah": rppd(55.0),
        "filters_rat": rppd(55.0),
        "filters_rdl": rppd(80.0),
        "filters_cah": cmim(30.5),
        "filters_cat": cmim(30.5),
        "filters_cdl": cmim(37.4),
        "filters_tie": ("ptap1", {"w": "1u", "l": "98u"}),
    },
    lower_row=(("filters_cdl", 37.4, "lg2d"),),
    upper_row=(("filters_cah", 30.5, "vah"),
               ("filters_cat", 30.5, "vat")),
    resistors=(("filters_rdl", 0, 3.6, 80.0, "lg2b", "dlm"),
               ("filters_rdl", 1, 3.6, 80.0, "lg2d", "dlm"),
               ("filters_rah", 0, 89.6, 55.0, "drvah", "vah"),
               ("filters_rat", 1, 94.0, 55.0, "drvat", "vat")),
    strip_lines={"lg2d": 0.15, "vah": 152.0 - 1.4, "vat": 152.0 - 0.6},
    tie_taps=(15.0, 60.0),
    left_vss=(20.0, 75.0),
    right_vss=(20.0, 50.0),
)

# --------------------------------------------------------------------------
# capacitors and their top-plate taps
# --------------------------------------------------------------------------
def capacitor_row(cell, plan, devices, ports, row, y_mim, downward):
    x_mim = X_CAPS + ENCLOSURE
    for name, side, net in row:
        cell.add(gdstk.Reference(devices[name], (x_mim, y_mim)))

        # TopMetal1 tab out of the plate to Metal3 in the edge strip
        tab = x_mim + 0.3
        if downward:
            y_stack, y_port = 0.2, 0.0
            kit.rect(cell, "TopMetal1", tab, 0.0, tab + 2.0, y_mim + 0.8)
        else:
            y_stack, y_port = plan.height - 1.4, plan.height - 1.6
            kit.rect(cell, "TopMetal1", tab, y_mim + side - 0.8, tab + 2.0, plan.height)
        kit.vias(cell, tab + 0.4, y_stack, tab + 1.6, y_stack + 1.2, "Metal3", "Metal5")
        kit.rect(cell, "TopVia1", tab + 0.79, y_stack + 0.39, tab + 1.21, y_stack + 0.81)
        kit.rect(cell, "Metal3", tab + 0.4, y_stack, tab + 3.6, y_stack + 1.2)
        port = (tab + 2.4, y_port, tab + 3.6, y_port + 1.6)
        kit.rect(cell, "Metal3", *port)
        ports[net] = [port]

        # strip line from the resistor column
        line = plan.strip_lines[net]
        kit.rect(cell, "Metal2", SLOTS[0], line, tab + 3.6, line + WIRE)
        kit.vias(cell, tab + 2.5, line, tab + 3.5, line + WIRE, "Metal2", "Metal3")
        x_mim += side + GAP
    return x_mim - GAP + ENCLOSURE


# --------------------------------------------------------------------------
# resistors
# --------------------------------------------------------------------------
def resistor(cell, plan, devices, ports, name, slot, bottom, length, nets):
    x = SLOTS[slot]
    cell.add(gdstk.Reference(devices[name], (x, bottom)))
    heads = ((bottom - 0.43, bottom - 0.13), (bottom + length + 0.13, bottom + length + 0.43))
    for (y0, y1), net in zip(heads, nets):
        kit.vias(cell, x + 0.1, y0, x + 0.9, y1, "Metal1", "Metal3")
        middle = (y0 + y1) / 2
        if net in plan.strip_lines:
            # vertical run to the strip line, on Metal2 where it must pass a
            # Metal3 vss line and on Metal3 where it must cross strip lines
            line = plan.strip_lines[net]
            layer = "Metal2" if net == "vsth" else "Metal3"
            centre = x + 0.5
            kit.rect(cell, layer, centre - WIRE / 2, min(line, y0), centre + WIRE / 2,
                     max(line + WIRE, y1))
            if layer == "Metal3":
                kit.vias(cell, centre - 0.4, line, centre + 0.4, line + WIRE, "Metal2", "Metal3")
        else:
            kit.rect(cell, "Metal3", 0.0, y0, x + 0.9, y1)
            port = (0.0, middle - PORT / 2, PORT, middle + PORT / 2)
            kit.rect(cell, "Metal3", *port)
            if port not in ports.setdefault(net, []):
                ports[net].append(port)


# --------------------------------------------------------------------------
# block
# --------------------------------------------------------------------------
def draw(devices_folder, plan=BIAS):
    devices = kit.devices(plan.devices, devices_folder)
    cell = gdstk.Cell(plan.name)
    ports = {}

    # capacitor rows on one shared vss plate
    y_lower = Y_CAPS + ENCLOSURE
    y_upper = y_lower + max(side for _, side, _ in plan.lower_row) + GAP
    right = max(capacitor_row(cell, plan, devices, ports, plan.lower_row, y_lower, True),
                capacitor_row(cell, plan, devices, ports, plan.upper_row, y_upper, False))
    top = y_upper + max(side for _, side, _ in plan.upper_row) + ENCLOSURE
    kit.rect(cell, "Metal5", X_CAPS, Y_CAPS, right, top)

    # resistor column
    for name, slot, bottom, length, net_bottom, net_top in plan.resistors:
        resistor(cell, plan, devices, ports, name, slot, bottom, length, (net_bottom, net_top))

    # substrate ties tied up to the plates
    tie = next(name for name in plan.devices if name.endswith("_tie"))
    cell.add(gdstk.Reference(devices[tie], (X_TIE, 4.0)))
    ports["vss"] = []
    for y in plan.tie_taps:
        kit.vias(cell, X_TIE, y, X_TIE + 1.0, y + 1.2, "Metal1", "Metal5")
        kit.rect(cell, "Metal5", X_TIE, y, X_CAPS + 0.1, y + 1.2)
    for y in plan.left_vss:
        kit.rect(cell, "Metal3", 0.0, y + 0.3, X_TIE + 1.0, y + 0.9)
        port = (0.0, y, PORT, y + PORT)
        kit.rect(cell, "Metal3", *port)
        ports["vss"].append(port)

    # vss taps on the right edge
    for y in plan.right_vss:
        kit.rect(cell, "Metal5", right - 0.1, y, right + 1.6, y + 1.2)
        kit.vias(cell, right + 0.4, y, right + 1.6, y + 1.2, "Metal3", "Metal5")
        kit.rect(cell, "Metal3", right + 0.4, y, right + 3.2, y + 1.2)
        port = (right + 2.0, y, right + 3.2, y + 1.2)
        ports["vss"].append(port)

    ports = {net: [tuple(kit.snap(v) for v in port) for port in rects]
             for net, rects in ports.items()}
    return cell, ports
