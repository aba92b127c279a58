# ==========================================================================
# lef.py    LEF abstract of a drawn block from its GDS
# ==========================================================================
import math
import os
import re
import sys

import gdstk

# --------------------------------------------------------------------------
# layers
# --------------------------------------------------------------------------
ROUTING = {
    "Metal1":    8,
    "Metal2":    10,
    "Metal3":    30,
    "Metal4":    50,
    "Metal5":    67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
LABEL_TYPE = 25
MIM = 36
MIM_ENCLOSURE = 0.6                  # Metal5 plate around MIM (MIM.c)
SHIELDED = ("TopMetal1", "TopMetal2")
TECHNOLOGY = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
GRAIN = 1e-4                         # um, below the 5 nm grid

# pins by name: direction and use
PINS = {
    "vdd":   ("INOUT",  "POWER"),
    "vss":   ("INOUT",  "GROUND"),
    "lg":    ("INPUT",  "SIGNAL"),
    "lg2":   ("INPUT",  "SIGNAL"),
    "en":    ("INPUT",  "SIGNAL"),
    "iref":  ("INPUT",  "ANALOG"),
    "rfin":  ("INOUT",  "ANALOG"),
    "rfout": ("INOUT",  "ANALOG"),
}
OTHER = ("INOUT", "ANALOG")


class AbstractError(Exception):
    pass


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


# --------------------------------------------------------------------------
# technology: routing pitch and minimum spacing of each layer
# --------------------------------------------------------------------------
def technology(path=None):
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise AbstractError("PDK_ROOT is not set, so the kit's technology LEF cannot be read")
        path = os.path.join(root, *TECHNOLOGY)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise AbstractError(f"cannot read the technology LEF: {error}")

    rules = {}
    for layer in ROUTING:
        block = re.search(rf"^LAYER {layer}\s*$(.*?)^END {layer}\s*$", text, re.M | re.S)
        if not block:
            raise AbstractError(f"{path} has no layer {layer}")
        body = block.group(1)
        pitch = re.search(r"^\s*PITCH\s+([\d.]+)", body, re.M)
        spacings = [float(v) for v in re.findall(r"^\s*SPACING\s+([\d.]+)\s*;", body, re.M)]
        spacings += [float(v) for v in re.findall(r"^\s*WIDTH\s+0(?:\.0*)?\s+([\d.]+)", body, re.M)]
        if not pitch or not spacings:
            raise AbstractError(f"{path} gives no pitch or spacing for {layer}")
        table = [(float(row[0]), max(float(v) for v in row[1].split()))
                 for row in re.findall(r"^\s*WIDTH\s+([\d.]+)\s+([\d.\s]+?)\s*;?\s*$", body, re.M)]
        rules[layer] = (float(pitch.group(1)), min(spacings), table)
    return rules


def clearance(rules, layer, box):
    """Space that the kit asks beside a pin of this width, at the longest run."""
    _, spacing, table = rules[layer]
    width = min(box[2] - box[0], box[3] - box[1])
    wide = [space for least, space in table if width >= least - GRAIN]
    return max([spacing] + wide)


# --------------------------------------------------------------------------
# rectangles (x0, y0, x1, y1)
# --------------------------------------------------------------------------
def rectangle(polygon):
    """(x0, y0, x1, y1) of an axis-parallel rectangle, else None."""
    points = polygon.points
    if len(points) != 4:
        return None
    xs, ys = sorted({round(x, 4) for x, _ in points}), sorted({round(y, 4) for _, y in points})
    if len(xs) != 2 or len(ys) != 2:
        return None
    return xs[0], ys[0], xs[1], ys[1]


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def common(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    if box[2] - box[0] < GRAIN or box[3] - box[1] < GRAIN:
        return None
    return box


def subtract(boxes, cut):
    """Boxes less one rectangle, as rectangles."""
    left = []
    for box in boxes:
        inner = common(box, cut)
        if inner is None:
            left.append(box)
            continue
        x0, y0, x1, y1 = box
        pieces = [(x0, y0, x1, inner[1]), (x0, inner[3], x1, y1),
                  (x0, inner[1], inner[0], inner[3]), (inner[2], inner[1], x1, inner[3])]
        left += [p for p in pieces if p[2] - p[0] >= GRAIN and p[3] - p[1] >= GRAIN]
    return left


def merge(boxes):
    """Join rectangles that share a whole side."""
    boxes = list(boxes)
    joined = True
    while joined:
        joined = False
        for i, a in enumerate(boxes):
            for j in range(i + 1, len(boxes)):
                b = boxes[j]
                same_x = abs(a[0] - b[0]) < GRAIN and abs(a[2] - b[2]) < GRAIN
                same_y = abs(a[1] - b[1]) < GRAIN and abs(a[3] - b[3]) < GRAIN
                if same_x and (abs(a[3] - b[1]) < GRAIN or abs(b[3] - a[1]) < GRAIN):
                    boxes[i] = (a[0], min(a[1], b[1]), a[2], max(a[3], b[3]))
                elif same_y and (abs(a[2] - b[0]) < GRAIN or abs(b[2] - a[0]) < GRAIN):
                    boxes[i] = (min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
                else:
                    continue
                del boxes[j]
                joined = True
                break
            if joined:
                break
    return sorted(boxes)


def gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return math.hypot(dx, dy)


def touches(box, width, height):
    return (box[0] < GRAIN or box[1] < GRAIN
            or box[2] > width - GRAIN or box[3] > height - GRAIN)


# --------------------------------------------------------------------------
# drawn block
# --------------------------------------------------------------------------
def pin_shapes(polygons, point):
    """The rectangles under a label, on the label's own metal."""
    shapes = []
    for polygon in polygons:
        if not polygon.contain(point):
            continue
        box = rectangle(polygon)
        if box is None:
            raise AbstractError(f"the metal under the label at {point} is not a rectangle")
        shapes.append(box)
    return shapes


def read(path):
    """Name, outline, pins, metal by layer and capacitor plates of a block."""
    library = gdstk.read_gds(path)
    tops = library.top_level()
    if len(tops) != 1:
        raise AbstractError(f"{path} holds {len(tops)} top cells")
    top = tops[0]
    (left, bottom), (right, upper) = top.bounding_box()
    if abs(left) > 1e-6 or abs(bottom) > 1e-6:
        raise AbstractError(f"{top.name} does not start at the origin ({left}, {bottom})")

    # pins from the labels of the top cell
    layers = {number: name for name, number in ROUTING.items()}
    flat = top.copy(top.name + "_flat").flatten()
    metal = {name: flat.get_polygons(layer=number, datatype=0) for name, number in ROUTING.items()}
    pins = {}
    for label in top.labels:
        if label.texttype != LABEL_TYPE or label.layer not in layers:
            continue
        shapes = pin_shapes(metal[layers[label.layer]], label.origin)
        if not shapes:
            raise AbstractError(f"label {label.text} at {label.origin} lies on no {layers[label.layer]}")
        found = pins.setdefault(label.text, {}).setdefault(layers[label.layer], [])
        found.extend(box for box in shapes if box not in found)
    if not pins:
        raise AbstractError(f"{top.name} has no port labels")

    # a capacitor's plates span its MIM and the Metal5 around it
    plates = []
    for polygon in flat.get_polygons(layer=MIM, datatype=0):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        plates.append(grow((x0, y0, x1, y1), MIM_ENCLOSURE))
    return top.name, right, upper, pins, metal, plates


def abstract(path):
    name, width, height, pins, _, _ = read(path)
    return name, width, height, pins


# --------------------------------------------------------------------------
# obstructions
# --------------------------------------------------------------------------
def obstruction(width, height, pins, plates, rules):
    """Each layer whole over the outline but for its pins grown by a pitch.

    On TopMetal1 and TopMetal2 the capacitor plates stay covered, but for
    any pin drawn on them, so that no wire is routed across a plate.
    """
    outline = (0.0, 0.0, width, height)
    layers = {}
    for layer in ROUTING:
        shapes = [box for found in pins.values() for box in found.get(layer, [])]
        pitch = rules[layer][0]
        cuts = [common(grow(box, max(pitch, clearance(rules, layer, box))), outline) for box in shapes]
        boxes = [outline]
        for cut in cuts:
            boxes = subtract(boxes, cut)
        if layer in SHIELDED:
            for plate in plates:
                for cut in cuts:
                    kept = common(plate, cut)
                    if kept is None:
                        continue
                    kept = [kept]
                    for box in shapes:
                        kept = subtract(kept, box)
                    boxes += kept
        layers[layer] = merge(boxes)
    return layers


def faults(width, height, pins, layers, metal, rules):
    """What makes an abstract unfit for a router, as sentences."""
    found = []
    for pin in sorted(pins):
        boxes = [box for shapes in pins[pin].values() for box in shapes]
        if not any(touches(box, width, height) for box in boxes):
            found.append(f"pin {pin} does not touch the outline")
        for layer, shapes in pins[pin].items():
            for box in shapes:
                spacing = clearance(rules, layer, box)
                for block in layers[layer]:
                    if gap(box, block) < spacing - GRAIN:
                        found.append(f"the OBS on {layer} at {' '.join(number(v) for v in block)} "
                                     f"lies within {number(spacing)} um of pin {pin}")

    # metal in a cut-out is under neither PIN nor OBS
    for layer in ROUTING:
        shapes = [box for pin in pins.values() for box in pin.get(layer, [])]
        if not shapes:
            continue
        cover = [gdstk.rectangle(b[:2], b[2:]) for b in layers[layer] + shapes]
        bare = gdstk.boolean(metal[layer], cover, "not", precision=1e-4)
        for polygon in bare:
            if polygon.area() < GRAIN:
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(f"{layer} metal at {number(x0)} {number(y0)} {number(x1)} {number(y1)} "
                         f"lies in a pin's cut-out, under neither PIN nor OBS")
    return found


# --------------------------------------------------------------------------
# LEF
# --------------------------------------------------------------------------
def lef_text(name, width, height, pins, layers):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {number(width)} BY {number(height)} ;",
             "  SYMMETRY X Y ;"]
    for pin in sorted(pins):
        direction, use = PINS.get(pin, OTHER)
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, boxes in pins[pin].items():
            lines.append(f"      LAYER {layer} ;")
            lines += ["        RECT " + " ".join(number(v) for v in box) + " ;" for box in sorted(boxes)]
        lines += ["    END", f"  END {pin}"]

    lines.append("  OBS")
    for layer in ROUTING:
        lines.append(f"    LAYER {layer} ;")
        lines += ["      RECT " + " ".join(number(v) for v in box) + " ;" for box in layers[layer]]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(gds_path, lef_path):
    try:
        rules = technology()
        name, width, height, pins, metal, plates = read(gds_path)
        layers = obstruction(width, height, pins, plates, rules)
        found = faults(width, height, pins, layers, metal, rules)
    except (AbstractError, OSError) as error:
        sys.exit(f"lef: {error}")
    if found:
        sys.exit("lef: " + f"{name} is not fit for a router:\n  " + "\n  ".join(found))
    with open(lef_path, "w") as handle:
        handle.write(lef_text(name, width, height, pins, layers))
    print(f"lef: wrote {lef_path} ({len(pins)} pins)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m layout.lef BLOCK.gds BLOCK.lef")
    main(sys.argv[1], sys.argv[2])
