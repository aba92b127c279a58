# ==========================================================================
# passives.py    bias and gate-filter resistors and MIM capacitors
# ==========================================================================
import gdstk

from layout import kit

# --------------------------------------------------------------------------
# floorplan (um)
# --------------------------------------------------------------------------
SLOTS      = (2.2, 4.6, 7.0)   # resistor bodies, left edges
X_TIE      = 9.2               # ptap strip
X_CAPS     = 11.0              # left edge of the Metal5 plates
Y_CAPS     = 2.4               # bottom of the lower row of plates
HEIGHT     = 106.6
ENCLOSURE  = 0.6               # Metal5 around MIM
GAP        = 1.8               # between MIMs
PORT       = 1.2
WIRE       = 0.3

DEVICES = {
    "passives_rb": ("rppd", {"w": "1u", "l": "28.6u", "b": "0", "ps": "0.18u"}),
    "passives_rc": ("rppd", {"w": "1u", "l": "38.2u", "b": "0", "ps": "0.18u"}),
    "passives_rs": ("rppd", {"w": "1u", "l": "3.6u", "b": "0", "ps": "0.18u"}),
    "passives_rh": ("rppd", {"w": "1u", "l": "17.2u", "b": "0", "ps": "0.18u"}),
    "passives_rf": ("rppd", {"w": "1u", "l": "17.2u", "b": "0", "ps": "0.18u"}),
    "passives_cr": ("cmim", {"w": "25.8u", "l": "25.8u"}),
    "passives_cc": ("cmim", {"w": "36.5u", "l": "36.5u"}),
    "passives_cs": ("cmim", {"w": "44.7u", "l": "44.7u"}),
    "passives_ch": ("cmim", {"w": "54.1u", "l": "54.1u"}),
    "passives_cf": ("cmim", {"w": "54.1u", "l": "54.1u"}),
    "passives_tie": ("ptap1", {"w": "1u", "l": "98u"}),
}

# capacitor rows, left to right: (device, MIM side, top-plate net)
LOWER_ROW = (("passives_cr", 25.8, "rd"),
             ("passives_cc", 36.5, "vcas"),
             ("passives_cs", 44.7, "vsth"))
UPPER_ROW = (("passives_ch", 54.1, "vsh"),
             ("passives_cf", 54.1, "vst"))

# resistors: (device, slot, body bottom, body length, bottom net, top net)
RESISTORS = (("passives_rb", 0, 3.6, 28.6, "rd", "g"),
             ("passives_rc", 1, 3.6, 38.2, "vcas", "vdd"),
             ("passives_rs", 2, 38.2, 3.6, "vsth", "vdd"),
             ("passives_rh", 0, 85.2, 17.2, "lgb", "vsh"),
             ("passives_rf", 1, 83.2, 17.2, "drv", "vst"))

# Metal2 lines in the edge strips, one per top-plate net
STRIP_LINES = {"rd": 0.15, "vcas": 0.7, "vsth": 1.25,
               "vsh": HEIGHT - 1.4, "vst": HEIGHT - 0.6}

# vss taps from the ptap strip to the plates, and on the right edge
TIE_TAPS   = (15.0, 70.0, 95.0)
LEFT_VSS   = (15.0, 70.0)
RIGHT_VSS  = (20.0, 75.0)


# --------------------------------------------------------------------------
# capacitors and their top-plate taps
# --------------------------------------------------------------------------
def capacitor_row(cell, devices, ports, row, y_mim, downward):
    x_mim = X_CAPS + ENCLOSURE
    for name, side, net in row:
        cell.add(gdstk.Reference(devices[name], (x_mim, y_mim)))

        # TopMetal1 tab out of the plate to Metal3 in the edge strip
        tab = x_mim + 0.3
        if downward:
            y_stack, y_port = 0.2, 0.0
            kit.rect(cell, "TopMetal1", tab, 0.0, tab + 2.0, y_mim + 0.8)
        else:
            y_stack, y_port = HEIGHT - 1.4, HEIGHT - 1.6
            kit.rect(cell, "TopMetal1", tab, y_mim + side - 0.8, tab + 2.0, HEIGHT)
        kit.vias(cell, tab + 0.4, y_stack, tab + 1.6, y_stack + 1.2, "Metal3", "Metal5")
        kit.rect(cell, "TopVia1", tab + 0.79, y_stack + 0.39, tab + 1.21, y_stack + 0.81)
        kit.rect(cell, "Metal3", tab + 0.4, y_stack, tab + 3.6, y_stack + 1.2)
        port = (tab + 2.4, y_port, tab + 3.6, y_port + 1.6)
        kit.rect(cell, "Metal3", *port)
        ports[net] = [port]

        # strip line from the resistor column
        line = STRIP_LINES[net]
        kit.rect(cell, "Metal2", SLOTS[0], line, tab + 3.6, line + WIRE)
        kit.vias(cell, tab + 2.5, line, tab + 3.5, line + WIRE, "Metal2", "Metal3")
        x_mim += side + GAP
    return x_mim - GAP + ENCLOSURE


# --------------------------------------------------------------------------
# resistors
# --------------------------------------------------------------------------
def resistor(cell, devices, ports, name, slot, bottom, length, nets):
    x = SLOTS[slot]
    cell.add(gdstk.Reference(devices[name], (x, bottom)))
    heads = ((bottom - 0.43, bottom - 0.13), (bottom + length + 0.13, bottom + length + 0.43))
    for (y0, y1), net in zip(heads, nets):
        kit.vias(cell, x + 0.1, y0, x + 0.9, y1, "Metal1", "Metal3")
        middle = (y0 + y1) / 2
        if net in STRIP_LINES:
            # vertical run to the strip line, on Metal2 where it must pass a
            # Metal3 vss line and on Metal3 where it must cross strip lines
            line = STRIP_LINES[net]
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
def draw(devices_folder):
    devices = kit.devices(DEVICES, devices_folder)
    cell = gdstk.Cell("passives")
    ports = {}

    # capacitor rows on one shared vss plate
    y_lower = Y_CAPS + ENCLOSURE
    y_upper = y_lower + LOWER_ROW[-1][1] + GAP
    right = max(capacitor_row(cell, devices, ports, LOWER_ROW, y_lower, True),
                capacitor_row(cell, devices, ports, UPPER_ROW, y_upper, False))
    top = y_upper + UPPER_ROW[-1][1] + ENCLOSURE
    kit.rect(cell, "Metal5", X_CAPS, Y_CAPS, right, top)

    # resistor column, where the vdd heads of Rc and Rs share one line
    for name, slot, bottom, length, net_bottom, net_top in RESISTORS:
        resistor(cell, devices, ports, name, slot, bottom, length, (net_bottom, net_top))

    # substrate ties tied up to the plates
    cell.add(gdstk.Reference(devices["passives_tie"], (X_TIE, 4.0)))
    ports["vss"] = []
    for y in TIE_TAPS:
        kit.vias(cell, X_TIE, y, X_TIE + 1.0, y + 1.2, "Metal1", "Metal5")
        kit.rect(cell, "Metal5", X_TIE, y, X_CAPS + 0.1, y + 1.2)
    for y in LEFT_VSS:
        kit.rect(cell, "Metal3", 0.0, y + 0.3, X_TIE + 1.0, y + 0.9)
        port = (0.0, y, PORT, y + PORT)
        kit.rect(cell, "Metal3", *port)
        ports["vss"].append(port)

    # vss taps on the right edge
    for y in RIGHT_VSS:
        kit.rect(cell, "Metal5", right - 0.1, y, right + 1.6, y + 1.2)
        kit.vias(cell, right + 0.4, y, right + 1.6, y + 1.2, "Metal3", "Metal5")
        kit.rect(cell, "Metal3", right + 0.4, y, right + 3.2, y + 1.2)
        port = (right + 2.0, y, right + 3.2, y + 1.2)
        ports["vss"].append(port)

    ports = {net: [tuple(kit.snap(v) for v in port) for port in rects]
             for net, rects in ports.items()}
    return cell, ports
