# ==========================================================================
# kit.py    SG13G2 layers, kit devices, contacts, vias and labels
# ==========================================================================
import json
import math
import os
import subprocess
import sys
import tempfile

import gdstk

# --------------------------------------------------------------------------
# layers
# --------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# cut size, cut space, enclosure used on every side
# Arrays of more than three rows and three columns take the wider space of
# LARGE_ARRAY_SPACE (Cnt.b1, V1.b1 to V4.b1).
LARGE_ARRAY_SPACE = {"Cont": 0.20, "Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29}
CUT_RULES = {
    "Cont":    (0.16, 0.18, 0.07),
    "Via1":    (0.19, 0.22, 0.05),
    "Via2":    (0.19, 0.22, 0.05),
    "Via3":    (0.19, 0.22, 0.05),
    "Via4":    (0.19, 0.22, 0.05),
    "TopVia1": (0.42, 0.42, 0.42),
    "TopVia2": (0.90, 1.06, 0.50),
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def label(cell, layer, x, y, text):
    # text on the metal's layer with datatype 25, read by the kit's LVS
    number, _ = LAYERS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))


# --------------------------------------------------------------------------
# cut arrays
# --------------------------------------------------------------------------
def cut_array(cell, cut, x0, y0, x1, y1):
    size, space, enclosure = CUT_RULES[cut]

    def count(span, space):
        return math.floor((span - 2 * enclosure + space) / (size + space) + 1e-6)

    columns, rows = count(x1 - x0, space), count(y1 - y0, space)
    if columns > 3 and rows > 3 and cut in LARGE_ARRAY_SPACE:
        space = LARGE_ARRAY_SPACE[cut]
        columns, rows = count(x1 - x0, space), count(y1 - y0, space)
    pitch = size + space
    if columns < 1 or rows < 1:
        raise ValueError(f"{cut} does not fit in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    left = snap((x0 + x1 - columns * pitch + space) / 2)
    bottom = snap((y0 + y1 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, cut, x, y, x + size, y + size)


def contacts(cell, x0, y0, x1, y1, base="Activ"):
    # base is Activ or GatPoly, drawn here with the contacts and Metal1
    rect(cell, base, x0, y0, x1, y1)
    cut_array(cell, "Cont", x0, y0, x1, y1)
    rect(cell, "Metal1", x0, y0, x1, y1)


def vias(cell, x0, y0, x1, y1, bottom, top):
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last + 1):
        rect(cell, METALS[level], x0, y0, x1, y1)
    for level in range(first, last):
        cut_array(cell, CUTS[level], x0, y0, x1, y1)


# --------------------------------------------------------------------------
# kit devices
# --------------------------------------------------------------------------
def devices(specs, folder):
    """Make each {name: (pcell, parameters)} through the kit's PCells."""
    os.makedirs(folder, exist_ok=True)
    spec_path = os.path.join(folder, "devices.json")
    gds_path = os.path.join(folder, "devices.gds")
    with open(spec_path, "w") as handle:
        json.dump(specs, handle, indent=1, sort_keys=True)

    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("kit: PYTHON_EXE (a Python with the klayout module) is not set")
    script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pcells.py")
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(
        environment["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")

    # The kit's PCell loader writes its preprocessed modules to fixed names in
    # the temporary folder and deletes them, so builds side by side would
    # remove each other's files. Each build gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix="pcells-") as private:
        environment["TMPDIR"] = private
        subprocess.run([python, script, spec_path, gds_path], check=True, env=environment)

    library = gdstk.read_gds(gds_path)
    cells = {cell.name: cell for cell in library.cells}
    missing = sorted(set(specs) - set(cells))
    if missing:
        sys.exit(f"kit: PCells missing from {gds_path}: {missing}")
    return cells
