# ==========================================================================
# buffer_bias.py    output follower, sink and its switch, bias mirrors
# ==========================================================================
import gdstk

from layout import kit

# --------------------------------------------------------------------------
# floorplan (um)
# --------------------------------------------------------------------------
X_MID      = 20.0      # axis of the sink, follower and mirror rows
Y_SWITCH   = -5.7      # M5 source switch row, gate bar top -0.2
Y_REF      = 2.2       # reference row, Activ top 6.2
Y_SINK     = 8.6       # lower M5 row
Y_DIODE    = 14.6      # upper M5 row, M5r at its centre
Y_FOLLOW   = 20.5      # M4 row
Y_MIRROR   = 28.0      # PMOS row
X_NB       = 39.2      # Metal3 line of nb
X_PB       = 40.3      # Metal3 line of pb

SINK_PITCH = 1.38      # M5 finger pitch at L = 1 um
SINK_SLOTS = 19        # finger slots in each M5 row
STRIP      = 0.29      # Metal1 over a source or drain, wide enough for Via1
VIA_SPACE  = 0.29      # V1.b1 and V2.b1 in arrays larger than 3 x 3


def nmos(w, l, ng):
    return ("nmos", {"model": "sg13_lv_nmos", "w": w, "l": l, "ng": ng, "m": "1"})


def pmos(w, l, ng):
    return ("pmos", {"model": "sg13_lv_pmos", "w": w, "l": l, "ng": ng, "m": "1"})


DEVICES = {
    "bb_follower": nmos("50u", "0.13u", "10"),
    "bb_sink_19":  nmos("95u", "1u", "19"),
    "bb_sink_8":   nmos("40u", "1u", "8"),
    "bb_sink_1":   nmos("5u", "1u", "1"),
    "bb_ref":      nmos("4u", "4u", "1"),
    "bb_mirror":   pmos("16u", "2u", "1"),
    "bb_switch":   nmos("350u", "0.13u", "70"),
    "bb_ptap":     ("ptap1", {"w": "37.2u", "l": "1u"}),
    "bb_ntap":     ("ntap1", {"w": "31.4u", "l": "1u"}),
}

# PMOS row from left to right, M8 at slot 0
MIRROR_SLOTS = {-5: "rd", -4: "rd", -3: "nb", -2: "rd", -1: "nb",
                0: "pb", 1: "nb", 2: "rd", 3: "nb", 4: "rd"}


# --------------------------------------------------------------------------
# drawing helpers
# --------------------------------------------------------------------------
def place(cell, device, x, y):
    cell.add(gdstk.Reference(device, (x, y)))


def vias(cell, cut, x0, y0, x1, y1):
    size, enclosure = 0.19, 0.05
    pitch = size + VIA_SPACE
    columns = max(1, int((x1 - x0 - 2 * enclosure + VIA_SPACE) / pitch + 1e-6))
    rows = max(1, int((y1 - y0 - 2 * enclosure + VIA_SPACE) / pitch + 1e-6))
    left = (x0 + x1 - columns * pitch + VIA_SPACE) / 2
    bottom = (y0 + y1 - rows * pitch + VIA_SPACE) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            kit.rect(cell, cut, x, y, x + size, y + size)


def stack(cell, x0, y0, x1, y1, bottom="Metal1", top="Metal3"):
    first, last = kit.METALS.index(bottom), kit.METALS.index(top)
    for level in range(first, last + 1):
        kit.rect(cell, kit.METALS[level], x0, y0, x1, y1)
    for level in range(first, last):
        vias(cell, kit.CUTS[level], x0, y0, x1, y1)


def strip(cell, x, y0, y1):
    kit.rect(cell, "Metal1", x - STRIP / 2, y0, x + STRIP / 2, y1)


def strip_via(cell, x, y0, y1):
    vias(cell, "Via1", x - STRIP / 2, y0, x + STRIP / 2, y1)


def gate_bar(cell, x0, x1, edge, side):
    # poly bar 0.1 um off the Activ edge, contacts on its outer 0.3 um
    if side > 0:
        poly, metal = (edge + 0.1, edge + 0.5), (edge + 0.2, edge + 0.5)
    else:
        poly, metal = (edge - 0.5, edge - 0.1), (edge - 0.5, edge - 0.2)
    kit.rect(cell, "GatPoly", x0, poly[0], x1, poly[1])
    kit.cut_array(cell, "Cont", x0, metal[0], x1, metal[1])
    kit.rect(cell, "Metal1", x0, metal[0], x1, metal[1])
    return metal


# --------------------------------------------------------------------------
# M5 sink in two rows, the M5r diode at the centre of the upper one
# --------------------------------------------------------------------------
# At L = 1 um a single row of M5 and M5r would run 54 um, against the
# follower's 29 um and the block's 40 um. Folded into two rows of 19 slots it
# stays under the follower, which keeps the so plane as short as the follower
# row and leaves the core's signal row as it is.
def sink_strips(cell, origin, fingers, y):
    # even strips to tail, odd strips to so
    for k in range(fingers + 1):
        x = origin + 0.15 + SINK_PITCH * k
        strip(cell, x, y, y + 5)
        if k % 2:
            strip_via(cell, x, y + 2.75, y + 5)
        else:
            strip_via(cell, x, y, y + 2.25)


def sink_rows(cell, devices):
    pitch, length = SINK_PITCH, SINK_PITCH - 0.38
    left = X_MID - (SINK_SLOTS * pitch + 0.3) / 2
    end = left + SINK_SLOTS * pitch + 0.3
    diode = left + 9 * pitch
    right = diode + 2 * pitch

    # lower row, 19 fingers
    place(cell, devices["bb_sink_19"], left, Y_SINK)
    sink_strips(cell, left, 19, Y_SINK)

    # upper row, 8 fingers either side of M5r
    y = Y_DIODE
    place(cell, devices["bb_sink_8"], left, y)
    place(cell, devices["bb_sink_1"], diode, y)
    place(cell, devices["bb_sink_8"], right, y)
    sink_strips(cell, left, 8, y)
    sink_strips(cell, right, 8, y)

    # M5r keeps the finger grid on its own Activ island, so it sits two pitches
    # from each neighbour with a narrowed poly dummy in the empty slot.
    gap = pitch - 0.3
    for x in (diode - gap / 2, right - gap / 2):
        kit.rect(cell, "GatPoly", x - gap / 2 + 0.07, y - 0.18, x + gap / 2 - 0.07, y + 5.18)

    # M5r source to tail, drain down to the nb bar
    strip(cell, diode + 0.15, y, y + 5)
    strip_via(cell, diode + 0.15, y, y + 2.25)
    strip(cell, diode + 0.15 + pitch, y - 0.35, y + 5)

    # poly dummies at both ends of each row, nb gate bars out to the Metal3 line
    x_end = end - 0.34
    for row in (Y_SINK, Y_DIODE):
        for x in (left - 0.07 - length, end + 0.07):
            kit.rect(cell, "GatPoly", x, row - 0.18, x + length, row + 5.18)
        gate_bar(cell, left + 0.34, x_end, row, -1)
        kit.rect(cell, "Metal1", x_end, row - 0.5, X_NB + 0.6, row - 0.2)
        stack(cell, X_NB, row - 0.6, X_NB + 0.6, row)

    # substrate tie on its own vss line
    place(cell, devices["bb_ptap"], 1.4, Y_SINK - 1.8)
    kit.rect(cell, "Metal2", 1.4, Y_SINK - 1.8, 38.6, Y_SINK - 0.8)
    vias(cell, "Via1", 1.63, Y_SINK - 1.77, 38.37, Y_SINK - 0.83)

    # tail under both rows' sources, the two planes joined at the left end
    # above the sink switch
    kit.rect(cell, "Metal2", 1.4, Y_SINK - 0.5, 38.6, Y_SINK + 2.25)
    kit.rect(cell, "Metal2", 1.4, Y_SINK + 2.25, 5.2, y - 0.5)
    kit.rect(cell, "Metal2", 1.4, y - 0.5, 34.6, y + 2.25)

    # so of the lower row over its drains, joined to the upper row's at the
    # right end
    kit.rect(cell, "Metal2", left, Y_SINK + 2.75, 36.6, Y_SINK + 5)
    kit.rect(cell, "Metal2", 35.1, Y_SINK + 2.75, 36.6, y + 3.0)


# --------------------------------------------------------------------------
# M4 follower, five groups of ten fingers
# --------------------------------------------------------------------------
def follower_row(cell, devices):
    y = Y_FOLLOW
    left, right = X_MID - 14.7, X_MID + 14.7
    for group in range(5):
        origin = left + 6.0 * group
        place(cell, devices["bb_follower"], origin, y)
        for k in range(11):
            x = origin + 0.15 + 0.51 * k
            strip(cell, x, y, y + 5)
            if k % 2:
                strip_via(cell, x, y + 2.75, y + 5)
            else:
                strip_via(cell, x, y, y + 2.25)

    # gate bars at both finger ends, joined at both row ends
    first, last = left + 0.34, right - 0.34
    link_left, link_right = left - 0.55, right + 0.55
    for side, edge in ((-1, y), (1, y + 5)):
        bottom, top = gate_bar(cell, first, last, edge, side)
        kit.rect(cell, "Metal1", link_left, bottom, link_right, top)
    for x in (link_left, link_right - 0.2):
        kit.rect(cell, "Metal1", x, y - 0.5, x + 0.2, y + 5.5)
    out = (left - 1.7, y + 0.5, left - 0.35, y + 1.7)
    stack(cell, *out)
    return left, right, out


# --------------------------------------------------------------------------
# PMOS mirror row on its ntap
# --------------------------------------------------------------------------
def mirror_row(cell, devices):
    y = Y_MIRROR
    stripes = {"rd": (y + 11.0, y + 16.0), "nb": (y + 5.6, y + 10.4)}
    xs = {slot: X_MID - 1.34 + 3.2 * slot for slot in MIRROR_SLOTS}
    for slot, net in MIRROR_SLOTS.items():
        x = xs[slot]
        place(cell, devices["bb_mirror"], x, y)
        strip(cell, x + 0.15, y, y + 16)
        strip_via(cell, x + 0.15, y, y + 5)
        if net == "pb":
            strip(cell, x + 2.53, y, y + 16.35)
        else:
            strip(cell, x + 2.53, y, y + 16)
            strip_via(cell, x + 2.53, *stripes[net])

    x0, x1 = xs[-5], xs[4] + 2.68
    kit.rect(cell, "NWell", x0 - 0.31, Y_FOLLOW + 5.66, x1 + 0.31, y + 16.31)
    kit.rect(cell, "pSD", x0 - 0.18, y - 0.3, x1 + 0.18, y + 16.3)
    place(cell, devices["bb_ntap"], 2.7, Y_FOLLOW + 5.9)
    vias(cell, "Via1", 2.93, Y_FOLLOW + 5.93, 33.87, Y_FOLLOW + 6.87)

    # pb gate bar out to its Metal3 line
    gate_bar(cell, x0 + 0.34, x1 - 0.34, y + 16, 1)
    kit.rect(cell, "Metal1", x1 - 0.34, y + 16.2, X_PB + 0.6, y + 16.5)
    stack(cell, X_PB, y + 15.9, X_PB + 0.6, y + 16.5)

    # vdd from the M4 drains to the PMOS sources, then the nb and rd stripes
    kit.rect(cell, "Metal2", 2.6, Y_FOLLOW + 2.75, 34.7, y + 5.0)
    kit.rect(cell, "Metal2", 2.6, stripes["rd"][0], 34.2, stripes["rd"][1])
    kit.rect(cell, "Metal2", 2.6, stripes["nb"][0], X_NB + 0.6, stripes["nb"][1])
    vias(cell, "Via2", X_NB, stripes["nb"][0], X_NB + 0.6, stripes["nb"][1])
    kit.rect(cell, "Metal3", X_NB, Y_SINK - 0.6, X_NB + 0.6, stripes["nb"][1])
    rd = (19.0, y + 12.5, 21.0, y + 14.5)
    stack(cell, *rd, "Metal2")
    return rd


# --------------------------------------------------------------------------
# reference diode M6a, M6b and its copy M7
# --------------------------------------------------------------------------
def reference_row(cell, devices):
    y, pitch, left = Y_REF, 5.28, 22.5
    for index in range(3):
        x = left + pitch * index
        place(cell, devices["bb_ref"], x, y)
        strip(cell, x + 0.15, y, Y_SINK - 1.7)
        if index == 1:
            strip(cell, x + 4.53, y, y + 4)
            drain = x + 4.53
        else:
            strip(cell, x + 4.53, y - 0.35, y + 4)

    # iref gate bar, its strap reaching the M6b drain
    bottom, top = gate_bar(cell, left + 0.34, left + 2 * pitch + 4.34, y, -1)
    kit.rect(cell, "Metal1", left + 0.34, bottom, left + 2 * pitch + 4.68, top)

    # M7 drain to its own port, pb down from the mirror to its port
    # M7 copies into pb through the enable switch, which sits outside this block.
    stack(cell, drain - STRIP / 2, y + 1.8, drain + STRIP / 2, y + 2.4)
    copy = (drain - STRIP / 2, y + 1.8, drain + 0.9, y + 2.4)
    kit.rect(cell, "Metal3", *copy)
    kit.rect(cell, "Metal3", X_PB, y + 1.8, X_PB + 0.6, Y_MIRROR + 16.5)

    # iref pad below the strap
    kit.rect(cell, "Metal1", 23.5, y - 1.4, 24.5, y - 0.2)
    iref = (23.5, y - 1.4, 24.5, y - 0.4)
    stack(cell, *iref)
    return iref, copy


# --------------------------------------------------------------------------
# M5 source switch, 70 fingers on en
# --------------------------------------------------------------------------
def switch_row(cell, devices):
    y, left = Y_SWITCH, 2.0
    place(cell, devices["bb_switch"], left, y)

    # sources down to the tie, drains on a tail plane
    for k in range(71):
        x = left + 0.15 + 0.51 * k
        if k % 2:
            strip(cell, x, y, y + 5)
            strip_via(cell, x, y + 2.75, y + 5)
        else:
            strip(cell, x, y - 1.0, y + 2.25)
    right = left + 0.3 + 0.51 * 70
    kit.rect(cell, "Metal2", left, y + 2.75, right, y + 5)
    place(cell, devices["bb_ptap"], 1.4, y - 1.8)
    kit.rect(cell, "Metal2", 1.4, y - 1.8, 38.6, y - 0.8)
    vias(cell, "Via1", 1.63, y - 1.77, 38.37, y - 0.83)

    # tail up to the sink's sources on Metal3, left of the reference row
    stack(cell, 2.2, y + 2.75, 5.2, y + 5, "Metal2")
    kit.rect(cell, "Metal3", 2.2, y + 2.75, 5.2, Y_SINK + 2.25)
    vias(cell, "Via2", 2.2, Y_SINK - 0.5, 5.2, Y_SINK + 2.25)

    # en gate bar on top, out to its port at the right
    gate_bar(cell, left + 0.34, right - 0.34, y + 5, 1)
    kit.rect(cell, "Metal1", right - 0.34, y + 5.2, right + 1.5, y + 5.5)
    en = (right + 0.5, y + 4.5, right + 1.5, y + 5.5)
    stack(cell, *en)
    vss = [(x - 1.0, y - 1.8, x + 1.0, y - 0.8) for x in (8.0, 20.0, 32.0)]
    return en, vss


# --------------------------------------------------------------------------
# block
# --------------------------------------------------------------------------
def draw(devices_folder):
    devices = kit.devices(DEVICES, devices_folder)
    cell = gdstk.Cell("buffer_bias")

    sink_rows(cell, devices)
    follow_left, follow_right, out = follower_row(cell, devices)
    rd = mirror_row(cell, devices)
    iref, copy = reference_row(cell, devices)
    en, switch_vss = switch_row(cell, devices)
    ports = {}

    # so between the sink drains and the follower sources
    kit.rect(cell, "Metal2", 3.4, Y_DIODE + 2.75, 36.6, Y_FOLLOW - 0.1)
    kit.rect(cell, "Metal2", follow_left, Y_DIODE + 2.75, follow_right, Y_FOLLOW + 2.25)

    # port pads
    so = [(x, Y_DIODE + 3.0, x + 1.5, Y_DIODE + 4.5) for x in (3.4, 35.1)]
    vdd = [(x - 1.0, Y_FOLLOW + 3.5, x + 1.0, Y_FOLLOW + 5.5) for x in (9.0, 20.0, 31.0)]
    vss = [(x - 1.0, Y_SINK - 1.8, x + 1.0, Y_SINK - 0.8) for x in (12.0, 20.0, 30.0)] + switch_vss
    for pad in so + vdd + vss:
        stack(cell, *pad, "Metal2")
    pb = (X_PB, Y_REF + 1.8, X_PB + 0.6, Y_REF + 2.4)
    nb = (X_NB, Y_SINK - 0.6, X_NB + 0.6, Y_SINK)

    ports.update({"out": [out], "so": so, "vdd": vdd, "vss": vss, "rd": [rd], "iref": [iref],
                  "copy": [copy], "pb": [pb], "nb": [nb], "en": [en]})

    # lower-left corner to the origin
    (x0, y0), _ = cell.bounding_box()
    dx, dy = -kit.snap(x0), -kit.snap(y0)
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for reference in cell.references:
        reference.origin = (reference.origin[0] + dx, reference.origin[1] + dy)
    ports = {net: [(kit.snap(a + dx), kit.snap(b + dy), kit.snap(c + dx), kit.snap(d + dy))
                   for a, b, c, d in rects] for net, rects in ports.items()}
    return cell, ports
