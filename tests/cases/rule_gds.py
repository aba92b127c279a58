# ==========================================================================
# rule_gds.py    small GDS cases with known rule figures
# ==========================================================================
import gdstk

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
TOPMETAL2 = (134, 0)


def write(path, shapes, name="core"):
    """One cell of (layer, (x0, y0, x1, y1)) rectangles or (layer, [points]) polygons."""
    library = gdstk.Library()
    cell = library.new_cell(name)
    for layer, shape in shapes:
        if len(shape) == 4 and not hasattr(shape[0], "__len__"):
            x0, y0, x1, y1 = shape
            polygon = gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])
        else:
            polygon = gdstk.Polygon(shape, layer=layer[0], datatype=layer[1])
        cell.add(polygon)
    library.write_gds(str(path))
    return path


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]


def lub_case(path, distances):
    """A tie strip at x 0 to 1 with one N+ area a distance to its right in every row."""
    shapes = tie(0, 0, 1, 4 * len(distances))
    for row, distance in enumerate(distances):
        shapes.append((ACTIV, (2, 4 * row + 1, 1 + distance, 4 * row + 3)))
    return write(path, shapes)


def neighbour_case(path, layer, width, spaces, run=2.0, length=10.0):
    """A line of the width with a 0.3 um neighbour at each space, right side first, then left."""
    shapes = [(layer, (0, 0, width, length))]
    sides = [
        lambda space: (width + space, 1, width + space + 0.3, 1 + run),
        lambda space: (-space - 0.3, 1, -space, 1 + run),
    ]
    for side, space in zip(sides, spaces):
        shapes.append((layer, side(space)))
    return write(path, shapes)
