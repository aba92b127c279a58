# ==========================================================================
# lef.py    LEF abstract of a drawn block from its GDS
# ==========================================================================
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


def rectangle(polygon):
    """(x0, y0, x1, y1) of an axis-parallel rectangle, else None."""
    points = polygon.points
    if len(points) != 4:
        return None
    xs, ys = sorted({round(x, 4) for x, _ in points}), sorted({round(y, 4) for _, y in points})
    if len(xs) != 2 or len(ys) != 2:
        return None
    return xs[0], ys[0], xs[1], ys[1]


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


# --------------------------------------------------------------------------
# abstract
# --------------------------------------------------------------------------
def abstract(path):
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
    pins = {}
    for label in top.labels:
        if label.texttype != LABEL_TYPE or label.layer not in layers:
            continue
        polygons = flat.get_polygons(layer=label.layer, datatype=0)
        shapes = pin_shapes(polygons, label.origin)
        if not shapes:
            raise AbstractError(f"label {label.text} at {label.origin} lies on no {layers[label.layer]}")
        found = pins.setdefault(label.text, {}).setdefault(layers[label.layer], [])
        found.extend(box for box in shapes if box not in found)
    if not pins:
        raise AbstractError(f"{top.name} has no port labels")
    return top.name, right, upper, pins


def lef_text(name, width, height, pins):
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

    # every routing layer blocked over the whole outline
    lines.append("  OBS")
    for layer in ROUTING:
        lines += [f"    LAYER {layer} ;", f"      RECT 0 0 {number(width)} {number(height)} ;"]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(gds_path, lef_path):
    try:
        name, width, height, pins = abstract(gds_path)
    except (AbstractError, OSError) as error:
        sys.exit(f"lef: {error}")
    with open(lef_path, "w") as handle:
        handle.write(lef_text(name, width, height, pins))
    print(f"lef: wrote {lef_path} ({len(pins)} pins)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m layout.lef BLOCK.gds BLOCK.lef")
    main(sys.argv[1], sys.argv[2])
