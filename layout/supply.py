# ==========================================================================
# supply.py    dump node RC sections and supply decoupling bank
# ==========================================================================
import gdstk

from layout import kit

# --------------------------------------------------------------------------
# floorplan (um)
# --------------------------------------------------------------------------
SIDE       = 57.7              # MIM side
PITCH      = 59.5              # MIM to MIM
ENCLOSURE  = 0.6               # Metal5 around MIM
INSET      = 0.5               # top plate inside MIM
RAIL_WIDTH = 10.0              # vdd rail and its column down the left side
X_PLATE    = 11.0              # left edge of the Metal5 plate
PLATE_W    = 5 * PITCH - PITCH + SIDE + 2 * ENCLOSURE
PLATE_H    = 3 * PITCH - PITCH + SIDE + 2 * ENCLOSURE
STRAP      = 20.0              # width of the straps between top plates
OVERLAP    = 5.0               # strap into a top plate
CLEAR      = 0.9               # Metal5 pads above the plate
HEAD       = 0.3               # rppd Metal1 head, 0.13 off the body
SLAB       = 3.0               # Metal5 beyond a head
BODY_Y     = PLATE_H + 4.5     # bottom of every resistor body
TM_SPACE   = 1.64
PORT       = 4.0

DEVICES = {
    "supply_cap": ("cmim", {"w": "57.7u", "l": "57.7u"}),
    "supply_rd":  ("rppd", {"w": "10u", "l": "0.9u", "b": "0", "ps": "0.18u"}),
    "supply_rm":  ("rppd", {"w": "40u", "l": "0.5u", "b": "0", "ps": "0.18u"}),
}

# capacitor places, bottom row first, left to right: (instance, top-plate net)
ROWS = ((("XCb5", "vdd"), ("XCb6", "vdd"), ("XCb7", "vdd"), ("XCb8", "vdd"), None),
        (("XCb1", "vdd"), ("XCb2", "vdd"), ("XCb3", "vdd"), ("XCb4", "vdd"), ("XCm2", "vbm")),
        (("XCd3", "vdump"), ("XCd4", "vdump"), ("XCd1", "vdm"), ("XCd2", "vdm"), ("XCm1", "vbm")))

# resistors above the top row: (instance, device, column, offset, width,
# length, lower net, upper net), the offset taken from the column's MIM
RESISTORS = (("XRd2", "supply_rd", 1, 40.0, 10.0, 0.9, "vdump", "vdm"),
             ("XRd1", "supply_rd", 3, 24.0, 10.0, 0.9, "vdm", "vdd"),
             ("XRm",  "supply_rm", 4, 8.85, 40.0, 0.5, "vbm", "vdd"))

# the lower pads' TopMetal1 stops short of the body so that XRm's short
# body still leaves TopMetal1 space between its two pads
LOWER_TOP  = BODY_Y - 1.0
UPPER_LOW  = LOWER_TOP + TM_SPACE + 0.22

# vdd rail above the upper pads, vdump riser and the vss riser
RAIL_Y     = BODY_Y + max(r[5] for r in RESISTORS) + 0.13 + HEAD + SLAB + TM_SPACE + 0.2
TOP        = RAIL_Y + RAIL_WIDTH
DUMP_TAB   = (10.0, 18.0)      # from the first vdump MIM's left edge
VSS_RISER  = (25.0, 35.0)      # from the third column's MIM left edge


def mim_x(column):
    return X_PLATE + ENCLOSURE + column * PITCH


def mim_y(row):
    return ENCLOSURE + row * PITCH


def plate_box(row, column):
    x, y = mim_x(column), mim_y(row)
    return (x + INSET, y + INSET, x + SIDE - INSET, y + SIDE - INSET)


# --------------------------------------------------------------------------
# capacitors and the straps between top plates of one net
# --------------------------------------------------------------------------
def capacitors(cell, devices):
    for row, places in enumerate(ROWS):
        for column, place in enumerate(places):
            if place:
                cell.add(gdstk.Reference(devices["supply_cap"], (mim_x(column), mim_y(row))))

    middle = (SIDE - STRAP) / 2
    for row, places in enumerate(ROWS):
        for column, place in enumerate(places):
            if not place:
                continue
            here = plate_box(row, column)
            right = places[column + 1] if column + 1 < len(places) else None
            if right and right[1] == place[1]:
                there = plate_box(row, column + 1)
                kit.rect(cell, "TopMetal1", here[2] - OVERLAP, mim_y(row) + middle,
                         there[0] + OVERLAP, mim_y(row) + middle + STRAP)
            above = ROWS[row + 1][column] if row + 1 < len(ROWS) else None
            if above and above[1] == place[1]:
                there = plate_box(row + 1, column)
                kit.rect(cell, "TopMetal1", mim_x(column) + middle, here[3] - OVERLAP,
                         mim_x(column) + middle + STRAP, there[1] + OVERLAP)

    # The plate leaves out the empty place, because bare Metal5 wider than
    # 30 um would need slits.
    empty = ROWS[0].index(None)
    row_one = mim_y(1) - ENCLOSURE
    kit.rect(cell, "Metal5", X_PLATE, row_one, X_PLATE + PLATE_W, PLATE_H)
    kit.rect(cell, "Metal5", X_PLATE, 0.0, mim_x(empty - 1) + SIDE + ENCLOSURE, row_one)


# --------------------------------------------------------------------------
# resistors
# --------------------------------------------------------------------------
def pad(cell, x0, y0, x1, y1, via_low, via_high):
    kit.rect(cell, "Metal5", x0, y0, x1, y1)
    kit.cut_array(cell, "TopVia1", x0, via_low, x1, via_high)


def resistor(cell, devices, device, column, offset, width, length):
    x = mim_x(column) + offset
    cell.add(gdstk.Reference(devices[device], (x, BODY_Y)))
    lower = (BODY_Y - 0.13 - HEAD, BODY_Y - 0.13)
    upper = (BODY_Y + length + 0.13, BODY_Y + length + 0.13 + HEAD)
    for y0, y1 in (lower, upper):
        kit.vias(cell, x + 0.02, y0, x + width - 0.02, y1, "Metal1", "Metal5")

    # lower pad, strapped down into its own top plate
    bottom = lower[0] - SLAB
    pad(cell, x, bottom, x + width, lower[1], bottom, LOWER_TOP)
    kit.rect(cell, "TopMetal1", x, plate_box(2, column)[3] - OVERLAP, x + width, LOWER_TOP)

    # upper pad
    top = upper[1] + SLAB
    low = max(upper[0], UPPER_LOW)
    pad(cell, x, upper[0], x + width, top, low, top)
    kit.rect(cell, "TopMetal1", x, low, x + width, top)
    return x, x + width, low, top


# --------------------------------------------------------------------------
# block
# --------------------------------------------------------------------------
def draw(devices_folder):
    devices = kit.devices(DEVICES, devices_folder)
    cell = gdstk.Cell("supply")
    ports = {"vdd": [], "vdump": [], "vss": []}

    capacitors(cell, devices)

    upper_pads = {}
    for name, device, column, offset, width, length, _, _ in RESISTORS:
        upper_pads[name] = resistor(cell, devices, device, column, offset, width, length)

    # XRd2 upper head over to the first vdm top plate
    x0, x1, low, top = upper_pads["XRd2"]
    target = plate_box(2, 2)
    drop = target[0] + x1 - x0
    kit.rect(cell, "TopMetal1", x0, low, drop, top)
    kit.rect(cell, "TopMetal1", target[0], target[3] - OVERLAP, drop, top)

    # vdd rail over XRd1 and XRm, and down the left side to row 1
    for name in ("XRd1", "XRm"):
        x0, x1, _, top = upper_pads[name]
        kit.rect(cell, "TopMetal1", x0, top, x1, RAIL_Y)
    kit.rect(cell, "TopMetal1", 0.0, RAIL_Y, upper_pads["XRm"][1], TOP)
    row_one = plate_box(1, 0)
    strap_y = mim_y(1) + (SIDE - STRAP) / 2
    kit.rect(cell, "TopMetal1", 0.0, strap_y, RAIL_WIDTH, TOP)
    kit.rect(cell, "TopMetal1", 0.0, strap_y, row_one[0] + OVERLAP, strap_y + STRAP)
    ports["vdd"].append((0.0, RAIL_Y, RAIL_WIDTH, TOP))

    # vdump tab off the first vdump plate, then Metal5 to the top edge
    x0, x1 = mim_x(0) + DUMP_TAB[0], mim_x(0) + DUMP_TAB[1]
    landing = (PLATE_H + CLEAR, PLATE_H + CLEAR + SLAB + 0.2)
    kit.rect(cell, "TopMetal1", x0, plate_box(2, 0)[3] - OVERLAP, x1, landing[1])
    pad(cell, x0, landing[0], x1, TOP, *landing)
    ports["vdump"].append((x0, TOP - PORT, x1, TOP))

    # vss on the plate's edges and up a riser to the top edge
    kit.rect(cell, "Metal5", 0.0, 20.0, X_PLATE + PORT, 30.0)
    ports["vss"].append((0.0, 20.0, X_PLATE + PORT, 30.0))
    plate_right = X_PLATE + PLATE_W
    ports["vss"].append((plate_right - PORT, 80.0, plate_right, 90.0))
    x0, x1 = mim_x(2) + VSS_RISER[0], mim_x(2) + VSS_RISER[1]
    kit.rect(cell, "Metal5", x0, PLATE_H - 1.0, x1, TOP)
    ports["vss"].append((x0, TOP - PORT, x1, TOP))

    ports = {net: [tuple(kit.snap(v) for v in port) for port in rects]
             for net, rects in ports.items()}
    return cell, ports
