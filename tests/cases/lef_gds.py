# ==========================================================================
# lef_gds.py    small labelled blocks for the abstract tests
# ==========================================================================
import gdstk

METAL1    = 8
METAL3    = 30
METAL5    = 67
TOPMETAL1 = 126
TOPMETAL2 = 134
MIM       = 36
LABEL     = 25


def block(path, shapes, labels, name="block"):
    """Rectangles or polygons on (layer, shape) and labels (layer, x, y, text) in one cell."""
    library = gdstk.Library()
    cell = library.new_cell(name)
    for layer, shape in shapes:
        if len(shape) == 4 and not hasattr(shape[0], "__len__"):
            cell.add(gdstk.rectangle(shape[:2], shape[2:], layer=layer))
        else:
            cell.add(gdstk.Polygon(shape, layer=layer))
    for layer, x, y, text in labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=LABEL))
    library.write_gds(str(path))
    return path


def two_ports(path):
    """A 40 x 20 um block: rfin on Metal5 at its left edge, vss on Metal3 along its foot."""
    return block(path,
                 [(TOPMETAL1, (0, 0, 40, 20)),
                  (METAL5, (0, 8, 4, 12)),
                  (METAL3, (0, 0, 40, 2))],
                 [(METAL5, 2, 10, "rfin"), (METAL3, 20, 1, "vss")])


def inside(path):
    """en on Metal3 in the middle of a 40 x 20 um block, away from every edge."""
    return block(path,
                 [(TOPMETAL1, (0, 0, 40, 20)),
                  (METAL3, (10, 8, 14, 12))],
                 [(METAL3, 12, 10, "en")])


def crowded(path):
    """en on Metal3 at the left edge, with other Metal3 0.3 um above it."""
    return block(path,
                 [(TOPMETAL1, (0, 0, 40, 20)),
                  (METAL3, (0, 8, 6, 9)),
                  (METAL3, (0, 9.3, 6, 9.8))],
                 [(METAL3, 3, 8.5, "en")])


PLATE = (12, 2, 30, 18)                # MIM; its Metal5 plate is 0.6 um larger


def beside_plate(path, clear):
    """gi on TopMetal2 at the left edge, clear um short of a capacitor's plate."""
    x0, y0, x1, y1 = PLATE
    bottom = (x0 - 0.6, y0 - 0.6, x1 + 0.6, y1 + 0.6)
    return block(path,
                 [(MIM, PLATE),
                  (METAL5, bottom),
                  (TOPMETAL1, (x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)),
                  (METAL1, (0, 0, 40, 20)),
                  (TOPMETAL2, (0, 9, bottom[0] - clear, 11))],
                 [(TOPMETAL2, 1, 10, "gi")])
