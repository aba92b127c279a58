# ==========================================================================
# input_stage.py    input device row, bias replica and cascode row
# ==========================================================================
import math

import gdstk

from layout import kit

# --------------------------------------------------------------------------
# sizes
# --------------------------------------------------------------------------
FINGER_W        = 5.0     # um, every M1, replica and cascode finger
M1_FINGERS      = 60      # two islands of half each
REPLICA_FINGERS = 3
M2R_W           = 8.0     # um, total
M2R_FINGERS     = 2
CEX_SIDE        = 16.3    # um, MIM side of Cex

# --------------------------------------------------------------------------
# cascode row, left to right
# --------------------------------------------------------------------------
# Units of two fingers share a drain. M2s sits at both ends with its drains
# shared, and M2 and the pair of seven are interleaved about the centre. A
# unit may pair two groups that drain into the same net. The 29 fingers that
# drain into vdump are odd in number, so one M3a finger ends the row alone.
GATES  = {"M2": "vcas", "M2a": "vah", "M2s": "vsh", "M3": "vst", "M3a": "vat"}
DRAINS = {"M2": "out", "M2a": "out", "M2s": "out", "M3": "vdump", "M3a": "vdump"}
FINGERS = {"M2": 3, "M2a": 7, "M2s": 22, "M3": 22, "M3a": 7}
MIDDLE = ["M3", "M3a", "M3", "M3", "M2a", "M3", "M2a", "M3", "M2", "M3",
          ("M2a", "M2"), "M3", "M3", "M3", "M2a", "M3a", "M3", "M3a", "M3"]
ROW = ["M2s"] * 6 + MIDDLE + ["M2s"] * 5
TAIL = "M3a"

# gate bars above the row, bottom up; vcas has its bar below
LEVELS = {"vst": 0, "vat": 1, "vah": 2, "vsh": 3}
LEVEL_STEP = 0.52

# --------------------------------------------------------------------------
# grid and floorplan (um)
# --------------------------------------------------------------------------
PITCH  = 0.51             # finger pitch of the kit's nmos at l=0.13u
STRIP  = 0.29             # Metal1 strip widened under Via1
X0     = 23.4             # x of finger position 0
A0     = 4.7              # bottom of the input row's Activ
BAND   = 2.9              # input row top to cascode row bottom


def stack(cell, x0, y0, x1, y1, bottom, top):
    # Arrays of more than 3 x 3 cuts need a wider space, so the cuts keep
    # to at most three columns while the metal covers the whole box.
    first, last = kit.METALS.index(bottom), kit.METALS.index(top)
    for layer in kit.METALS[first:last + 1]:
        kit.rect(cell, layer, x0, y0, x1, y1)
    for level in range(first, last):
        cut = kit.CUTS[level]
        size, space, enclosure = kit.CUT_RULES[cut]
        half = min(x1 - x0, 3 * size + 2 * space + 2 * enclosure) / 2
        middle = (x0 + x1) / 2
        kit.cut_array(cell, cut, middle - half, y0, middle + half, y1)


def gate(k):
    return X0 + 0.34 + PITCH * k, X0 + 0.47 + PITCH * k


def column(s):
    return X0 + 0.15 + PITCH * s


def strip(cell, s, y0, y1, top="Metal2"):
    x = column(s)
    stack(cell, x - STRIP / 2, y0, x + STRIP / 2, y1, "Metal1", top)


def metal(cell, layer, s, y0, y1):
    x = column(s)
    kit.rect(cell, layer, x - STRIP / 2, y0, x + STRIP / 2, y1)


def nmos(width, fingers):
    return ("nmos", {"model": "sg13_lv_nmos", "w": f"{width:g}u", "l": "0.13u",
                     "ng": str(fingers), "m": "1"})


def ptap(width, length):
    return ("ptap1", {"w": f"{round(width, 2):g}u", "l": f"{round(length, 2):g}u"})


def cascode_fingers():
    fingers = []
    for unit in ROW:
        fingers += list(unit) if isinstance(unit, tuple) else [unit, unit]
    fingers.append(TAIL)
    for left, right in zip(fingers[0::2], fingers[1::2]):
        assert DRAINS[left] == DRAINS[right], f"{left} and {right} share a drain"
    counts = {group: fingers.count(group) for group in FINGERS}
    assert counts == FINGERS, f"cascode row holds {counts}"
    return fingers


def draw(devices_folder):
    half = M1_FINGERS // 2
    m2r_finger = M2R_W / M2R_FINGERS
    fingers = cascode_fingers()
    count = len(fingers)

    # finger positions along the rows
    k_m1a = 3
    k_replica = k_m1a + half + 1
    k_m2r = k_replica + REPLICA_FINGERS + 1
    k_m1b = k_m2r + M2R_FINGERS + 1
    k_end = k_m1b + half
    centre = (k_m1a + k_m1b + half) // 2
    k_cascode = centre - count // 2

    At = A0 + FINGER_W
    C0 = At + BAND
    Ct = C0 + FINGER_W
    x_left = X0 - 1.2
    x_join = gate(k_end + 2)[1] + 0.5
    x_tie = x_join + 1.8
    tie_width = PITCH * 2 * (REPLICA_FINGERS // 2) + 0.5

    specs = {
        "input_stage_m1":      nmos(FINGER_W * half, half),
        "input_stage_replica": nmos(FINGER_W * REPLICA_FINGERS, REPLICA_FINGERS),
        "input_stage_m2r":     nmos(M2R_W, M2R_FINGERS),
        "input_stage_dummy":   nmos(FINGER_W * 2, 2),
        "input_stage_cascode": nmos(FINGER_W * count, count),
        "input_stage_tie_row": ptap(x_tie + 1.0 - 0.2, 1),
        "input_stage_tie_col": ptap(1, Ct + 4.0 - (A0 - 3.6)),
        "input_stage_tie_rep": ptap(tie_width, 1),
        "input_stage_cex":     ("cmim", {"w": f"{CEX_SIDE:g}u", "l": f"{CEX_SIDE:g}u"}),
    }
    device = kit.devices(specs, devices_folder)
    cell = gdstk.Cell("input_stage")

    def place(name, x, y):
        cell.add(gdstk.Reference(device[name], (kit.snap(x), kit.snap(y))))

    ports = {}

    def port(net, x0, y0, x1, y1):
        kit.rect(cell, "Metal3", x0, y0, x1, y1)
        ports.setdefault(net, []).append(tuple(kit.snap(v) for v in (x0, y0, x1, y1)))

    # ======================================================================
    # input row
    # ======================================================================
    place("input_stage_m1", X0 + PITCH * k_m1a, A0)
    place("input_stage_m1", X0 + PITCH * k_m1b, A0)
    place("input_stage_replica", X0 + PITCH * k_replica, A0)
    place("input_stage_m2r", X0 + PITCH * k_m2r, At - m2r_finger)

    # dummy islands at the row ends, every terminal on the bottom tie
    for k in (0, k_end + 1):
        place("input_stage_dummy", X0 + PITCH * k, A0)
        kit.contacts(cell, gate(k)[0], A0 - 0.48, gate(k + 1)[1], A0 - 0.18, "GatPoly")
        kit.rect(cell, "Metal1", column(k) - 0.08, A0 - 4.5, column(k + 2) + 0.08, A0 - 0.18)
        for s in (k, k + 1, k + 2):
            kit.rect(cell, "Metal1", column(s) - 0.08, A0 - 0.18, column(s) + 0.08, A0)

    # M1 source and drain strips
    for k in (k_m1a, k_m1b):
        for j in range(half + 1):
            s = k + j
            if j % 2 == 0:
                strip(cell, s, A0 + 0.15, A0 + 2.35)
                metal(cell, "Metal2", s, A0 - 3.3, A0 + 0.15)
            else:
                strip(cell, s, At - 2.35, At - 0.15)
                metal(cell, "Metal2", s, At - 0.15, C0 - 0.55)

    # gate bars at both finger ends, strapped on Metal3
    for k in (k_m1a, k_m1b):
        first, last = gate(k)[0], gate(k + half - 1)[1]
        kit.contacts(cell, first, At + 0.18, last, At + 0.48, "GatPoly")
        kit.contacts(cell, first, A0 - 0.48, last, A0 - 0.18, "GatPoly")
        for j in range(1, half):
            s = k + j
            if j % 2 == 0:
                strip(cell, s, At + 0.18, At + 0.48, "Metal3")
                metal(cell, "Metal2", s, At + 0.18, At + 0.68)
            else:
                strip(cell, s, A0 - 0.48, A0 - 0.18, "Metal3")
                metal(cell, "Metal2", s, A0 - 0.48, A0 + 0.02)
    left_end, right_end = gate(k_m1a + half - 1)[1], gate(k_m1b)[0]
    kit.rect(cell, "Metal3", x_left, At + 0.13, left_end, At + 0.73)
    kit.rect(cell, "Metal3", right_end, At + 0.13, x_join + 1.2, At + 0.73)
    kit.rect(cell, "Metal3", x_left, A0 - 1.6, x_join + 1.2, A0 + 0.05)
    kit.rect(cell, "Metal3", x_left, A0 - 1.6, X0, At + 0.73)
    kit.rect(cell, "Metal3", x_join, A0 - 1.6, x_join + 1.2, At + 0.73)

    # replica: source to its own tie below, drain rx up to Metal3
    for j in range(REPLICA_FINGERS + 1):
        s = k_replica + j
        if j % 2 == 0:
            kit.rect(cell, "Metal1", column(s) - 0.08, A0 - 0.9, column(s) + 0.08, A0)
        else:
            strip(cell, s, At - 1.5, At - 0.1, "Metal3")
    # LVS does not take the substrate as a connection, so the replica's own
    # tie is joined to the bottom tie row in Metal1.
    place("input_stage_tie_rep", column(k_replica) - 0.25, A0 - 1.6)
    kit.rect(cell, "Metal1", column(k_replica) - 0.25, A0 - 4.0,
             column(k_replica) - 0.25 + tie_width, A0 - 1.5)

    # M2r: source rx, drain rd
    rd_columns = []
    for j in range(M2R_FINGERS + 1):
        s = k_m2r + j
        if j % 2 == 0:
            strip(cell, s, At - 1.5, At - 0.1, "Metal3")
        else:
            strip(cell, s, At - m2r_finger + 0.15, At - 0.15)
            metal(cell, "Metal2", s, At - 0.15, At + 0.48)
            rd_columns.append(s)
    kit.rect(cell, "Metal3", column(k_replica + 1) - STRIP / 2, At - 1.5,
             column(k_m2r + M2R_FINGERS) + STRIP / 2, At - 0.1)

    # replica gate and M2r drain on rd, M2r gate up to the cascode's vcas bar
    first, last = gate(k_replica)[0], gate(k_replica + REPLICA_FINGERS - 1)[1]
    kit.contacts(cell, first, At + 0.18, last, At + 0.48, "GatPoly")
    kit.rect(cell, "Metal2", first, At + 0.18, column(rd_columns[-1]) + STRIP / 2, At + 0.48)
    middle = (first + last) / 2
    stack(cell, middle - 0.3, At + 0.18, middle + 0.3, At + 0.48, "Metal1", "Metal3")
    port("rd", middle - 0.5, At + 0.18, middle + 0.5, At + 1.18)
    first, last = gate(k_m2r)[0], gate(k_m2r + M2R_FINGERS - 1)[1]
    kit.contacts(cell, first, At + 0.18, last, At + 0.48, "GatPoly")
    kit.rect(cell, "Metal1", first, At + 0.18, last, C0 - 0.18)

    # x bus between the rows
    kit.rect(cell, "Metal2", column(k_m1a + 1) - STRIP / 2, At + 0.95,
             column(k_m1b + half - 1) + STRIP / 2, C0 - 0.55)

    # src bus, tied up to the bottom plate of Cex
    kit.rect(cell, "Metal2", X0 - 5.3, A0 - 3.3, column(k_m1b + half) + STRIP / 2, A0 - 0.75)
    stack(cell, X0 - 5.3, A0 - 3.3, X0 - 4.3, A0 - 1.0, "Metal2", "Metal5")
    kit.rect(cell, "Metal5", X0 - 5.8, A0 - 3.3, X0 - 4.3, A0 - 1.0)
    x = column(centre)
    stack(cell, x - 1.0, A0 - 3.3, x + 1.0, A0 - 1.9, "Metal2", "Metal3")
    port("src", x - 1.0, A0 - 3.3, x + 1.0, A0 - 1.9)

    # g feed and Cex, whose plates sit on Metal5 and TopMetal1
    stack(cell, X0 - 3.6, A0 + 1.4, X0 - 1.4, A0 + 3.6, "Metal3", "TopMetal1")
    kit.rect(cell, "Metal3", X0 - 1.6, A0 + 1.4, x_left + 0.2, A0 + 3.6)
    cap_x, cap_y = X0 - 22.5, 2.5
    place("input_stage_cex", cap_x, cap_y)
    kit.rect(cell, "TopMetal1", cap_x + 16.0, A0 + 1.4, X0 - 1.4, A0 + 3.6)
    port("g", X0 - 1.0, At - 1.5, X0, At + 0.48)
    ports["cex"] = [tuple(kit.snap(v) for v in (cap_x, cap_y, cap_x + CEX_SIDE, cap_y + CEX_SIDE))]

    # ======================================================================
    # cascode row
    # ======================================================================
    place("input_stage_cascode", X0 + PITCH * k_cascode, C0)

    # gate pads, one for a unit of one group, one a finger otherwise
    bars = {net: [] for net in GATES.values()}
    j = 0
    while j < count:
        span = 2 if j % 2 == 0 and j + 1 < count and fingers[j] == fingers[j + 1] else 1
        net = GATES[fingers[j]]
        first, last = gate(k_cascode + j)[0], gate(k_cascode + j + span - 1)[1]
        if span == 1:
            middle = (first + last) / 2
            first, last = middle - 0.15, middle + 0.15
        if net == "vcas":
            kit.contacts(cell, first, C0 - 0.48, last, C0 - 0.18, "GatPoly")
        else:
            y = Ct + 0.18 + LEVEL_STEP * LEVELS[net]
            for finger in range(j, j + span):
                poly = gate(k_cascode + finger)
                kit.rect(cell, "GatPoly", poly[0], Ct + 0.1, poly[1], y + 0.1)
            kit.contacts(cell, first, y, last, y + 0.3, "GatPoly")
        bars[net].append((first, last))
        j += span

    # sources down to the x bus
    for j in range(0, count + 1, 2):
        s = k_cascode + j
        strip(cell, s, C0 + 0.15, C0 + 2.35)
        metal(cell, "Metal2", s, At + 0.95, C0 + 0.15)

    # drains: out on Metal3 over the row, vdump up on Metal2
    out_columns = []
    for j in range(1, count + 1, 2):
        drain = k_cascode + j
        if DRAINS[fingers[j - 1]] == "vdump":
            strip(cell, drain, Ct - 2.35, Ct - 0.15)
            metal(cell, "Metal2", drain, Ct - 0.15, Ct + 2.4)
        else:
            strip(cell, drain, Ct - 1.5, Ct - 0.1, "Metal3")
            out_columns.append(drain)

    # vcas bar below the row
    x_port = X0 + 1.6
    kit.rect(cell, "Metal1", x_port, C0 - 0.48, bars["vcas"][-1][1], C0 - 0.18)
    stack(cell, x_port, C0 - 0.2, x_port + 1.0, C0 + 0.8, "Metal1", "Metal3")
    port("vcas", x_port, C0 - 0.2, x_port + 1.0, C0 + 0.8)

    # switched gate bars above the row, each with its port at the left end
    for net, level in LEVELS.items():
        y = Ct + 0.18 + LEVEL_STEP * level
        x = X0 + 2.9 - 1.1 * level
        kit.rect(cell, "Metal1", x, y, bars[net][-1][1], y + 0.3)
        stack(cell, x, y, x + 0.8, y + 0.3, "Metal1", "Metal3")
        port(net, x, y, x + 0.8, y + 0.3)

    # out bus over the drains, vdump bus above the gate bars
    x = column(centre)
    kit.rect(cell, "Metal3", column(out_columns[0]) - STRIP / 2, Ct - 1.5,
             column(out_columns[-1]) + STRIP / 2, Ct - 0.1)
    port("out", x - 0.7, Ct - 1.5, x + 0.7, Ct - 0.1)
    row_left = X0 + PITCH * k_cascode
    row_right = column(k_cascode + count) + STRIP / 2
    kit.rect(cell, "Metal2", row_left, Ct + 2.3, row_right, Ct + 3.7)
    for x in (row_left + 0.5, (row_left + row_right) / 2 - 1.0, row_right - 2.5):
        stack(cell, x, Ct + 2.5, x + 2.0, Ct + 3.7, "Metal2", "Metal3")
        port("vdump", x, Ct + 2.5, x + 2.0, Ct + 3.7)

    # ======================================================================
    # substrate ties
    # ======================================================================
    place("input_stage_tie_row", 0.2, A0 - 4.6)
    place("input_stage_tie_row", 0.2, Ct + 4.0)
    place("input_stage_tie_col", x_tie, A0 - 3.6)
    kit.rect(cell, "Metal1", x_tie + 0.08, A0 - 4.5, x_tie + 0.92, Ct + 4.9)
    for x in (X0 + 2.0, column(centre) - 1.0, row_right):
        for y in (A0 - 4.6, Ct + 4.0):
            stack(cell, x, y, x + 2.0, y + 1.0, "Metal1", "Metal3")
            port("vss", x, y, x + 2.0, y + 1.0)

    return cell, ports
