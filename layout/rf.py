# ==========================================================================
# rf.py    lna_rf: coupling and tank capacitors, tank resistor
# ==========================================================================
import os
import sys

import gdstk

from layout import kit

# --------------------------------------------------------------------------
# floorplan (um)
# --------------------------------------------------------------------------
# Cin, Cout and the Ct column stand side by side. The pads lie below, so
# rfin and rfout leave on the bottom edge on their own Metal5 plates, and
# the core lies above, where gi, so and out leave on TopMetal2 pads atop
# TopMetal1 tabs. vdd and vss leave on the right on TopMetal2.
COUPLING    = 57.7     # Cin and Cout sides
TANK        = 20.5     # Ct side
ENCLOSURE   = 0.6      # the PCell's Metal5 around MIM
GAP         = 2.0      # between Metal5 plates
PIN         = 2.0      # TopMetal2 pin width (TM2.a)
PLATE_CLEAR = 2.3      # TopMetal2 pin to a plate, beyond TM2.b
EDGE        = PLATE_CLEAR + PIN    # plate top to the core-side edge
SUPPLY_PAD  = 4.0      # vdd and vss pins in from the right edge
PIN_SPACE   = 4.5      # TopMetal2 pin to pin, beyond the 4 um pitch
TAB         = 6.0      # gi and so tab width
OUT_TAB     = 4.0
WIRE        = 2.0      # vdd strap
PORT        = 1.0      # label inset from the outline
LEG         = 16.8     # each of Rp's two rsil legs
LEG_PITCH   = 2.0

DEVICES = {
    "lna_rf_cin":  ("cmim",  {"w": f"{COUPLING:g}u", "l": f"{COUPLING:g}u"}),
    "lna_rf_cout": ("cmim",  {"w": f"{COUPLING:g}u", "l": f"{COUPLING:g}u"}),
    "lna_rf_ct":   ("cmim",  {"w": f"{TANK:g}u", "l": f"{TANK:g}u"}),
    "lna_rf_rp":   ("rsil",  {"w": "0.5u", "l": f"{LEG:g}u", "b": "0", "ps": "0.18u"}),
    "lna_rf_tie":  ("ptap1", {"w": "10u", "l": "1u"}),
}


def plate(side):
    return side + 2 * ENCLOSURE


def draw(devices_folder):
    devices = kit.devices(DEVICES, devices_folder)
    cell = gdstk.Cell("lna_rf")
    height = plate(COUPLING)
    top = height + EDGE

    # ======================================================================
    # coupling capacitors
    # ======================================================================
    # Each MIM keeps the PCell's own Metal5 plate, which touches the pad
    # edge at y = 0 and carries rfin or rfout.
    labels = {}
    x_plate = 0.0
    for name, top_net, bottom_net in (("lna_rf_cin", "gi", "rfin"),
                                      ("lna_rf_cout", "so", "rfout")):
        cell.add(gdstk.Reference(devices[name], (x_plate + ENCLOSURE, ENCLOSURE)))
        middle = x_plate + plate(COUPLING) / 2
        kit.rect(cell, "TopMetal1", middle - TAB / 2, height - 3.0, middle + TAB / 2, top)
        kit.vias(cell, middle - TAB / 2, top - PIN, middle + TAB / 2, top, "TopMetal1", "TopMetal2")
        labels[top_net] = ("TopMetal2", middle, top - PIN / 2)
        labels[bottom_net] = ("Metal5", middle, PORT)
        x_plate += plate(COUPLING) + GAP

    # ======================================================================
    # tank column
    # ======================================================================
    x_column = x_plate
    right = x_column + plate(TANK)

    # Ct at the top, out tab up to the core
    y_tank = height - plate(TANK)
    cell.add(gdstk.Reference(devices["lna_rf_ct"], (x_column + ENCLOSURE, y_tank + ENCLOSURE)))
    middle = x_column + plate(TANK) / 2
    kit.rect(cell, "TopMetal1", middle - OUT_TAB / 2, height - 3.0, middle + OUT_TAB / 2, top)
    kit.vias(cell, middle - OUT_TAB / 2, top - PIN, middle + OUT_TAB / 2, top, "TopMetal1", "TopMetal2")
    labels["out"] = ("TopMetal2", middle, top - PIN / 2)

    # Rp below Ct, two upright rsil legs in series, joined at their feet
    x_rp = x_column + 1.2
    legs = (x_rp, x_rp + LEG_PITCH)
    y_top = y_tank - 3.0
    y_foot = y_top - LEG
    for x in legs:
        cell.add(gdstk.Reference(devices["lna_rf_rp"], (x, y_foot)))
    kit.rect(cell, "Metal1", legs[0] + 0.02, y_foot - 0.33, legs[1] + 0.48, y_foot - 0.07)

    # first leg's head to out, through a Metal2 pad and TopVia1 into Ct's top plate
    x = legs[0]
    kit.rect(cell, "Metal1", x + 0.02, y_top + 0.07, x + 0.48, y_top + 0.9)
    kit.vias(cell, x + 0.02, y_top + 0.4, x + 0.48, y_top + 0.9, "Metal1", "Metal2")
    kit.rect(cell, "Metal2", x - 1.0, y_top + 0.4, x + 1.0, y_top + 2.4)
    kit.vias(cell, x - 1.0, y_top + 0.4, x + 1.0, y_top + 2.4, "Metal2", "TopMetal1")
    kit.rect(cell, "TopMetal1", x - 1.0, y_top + 0.4, x + 1.0, y_tank + ENCLOSURE + 1.5)

    # second leg's head to vdd, up into Ct's bottom plate on Metal5
    x = legs[1]
    kit.rect(cell, "Metal1", x + 0.02, y_top + 0.07, x + 0.48, y_top + 0.9)
    kit.vias(cell, x + 0.02, y_top + 0.4, x + 0.48, y_top + 0.9, "Metal1", "Metal5")
    kit.rect(cell, "Metal5", x - 0.1, y_top + 0.4, x + 0.6, y_tank + 0.1)

    # vdd strap down Ct's right side to the supply pin
    y_strap = y_foot - 2.0
    kit.rect(cell, "Metal5", right - WIRE, y_strap, right, y_tank + 0.1)

    # ======================================================================
    # substrate tie
    # ======================================================================
    y_tie = y_strap - 4.0
    cell.add(gdstk.Reference(devices["lna_rf_tie"], (x_rp, y_tie)))
    kit.vias(cell, x_rp + 0.1, y_tie + 0.08, x_rp + 9.9, y_tie + 0.92, "Metal1", "Metal5")
    kit.rect(cell, "Metal5", x_rp, y_tie - 0.5, right, y_tie + 1.5)

    # ======================================================================
    # supply pins
    # ======================================================================
    # vss on its bar, and vdd on the strap between that pin and Ct's plates.
    # Rp carries only the few tens of uA set by Ld's drop, so TM2.a would do.
    vss = (right - SUPPLY_PAD, y_tie - 0.5, right, y_tie + 1.5)
    vdd = (right - SUPPLY_PAD, vss[3] + PIN_SPACE, right, y_tank - PLATE_CLEAR)
    for net, box in (("vss", vss), ("vdd", vdd)):
        kit.vias(cell, *box, "Metal5", "TopMetal2")
        labels[net] = ("TopMetal2", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    # ======================================================================
    # port labels
    # ======================================================================
    for net, (layer, x, y) in labels.items():
        kit.label(cell, layer, x, y, net)
    return cell


def main(path):
    folder = os.path.join(os.path.dirname(path), "pcells_rf")
    cell = draw(folder)
    library = gdstk.Library("lna_rf")
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)
    print(f"rf: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_rf.gds")
