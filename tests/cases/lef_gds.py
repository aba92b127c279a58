# ==========================================================================
# lef_gds.py    small labelled blocks for the abstract tests
# ==========================================================================
import gdstk

METAL3    = 30
METAL5    = 67
TOPMETAL1 = 126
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
