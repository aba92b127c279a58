# ==========================================================================
# core.py    lna_core: blocks placed and joined on Metal4 and Metal5
# ==========================================================================
import os
import sys

import gdstk

from layout import buffer_bias, controls, input_stage, kit, passives, supply

# --------------------------------------------------------------------------
# floorplan (um)
# --------------------------------------------------------------------------
# The supply bank lies along the bottom. Above it sit the input stage, the
# buffer and bias, the enable switches and the range logic, then a channel
# of Metal5 tracks, then the bias passives and the third range's filters.
ROW_GAP     = 12.0     # supply bank top to the signal row
CHANNEL_GAP = 2.5      # signal row top to the first track
X_STAGE     = 12.0
X_BUFFER    = 82.0
X_SWITCHES  = 135.0
LOGIC_GAP   = 6.0      # switches to the range logic
X_PASSIVES  = 12.0
X_FILTERS   = 150.0

RISER  = 0.6           # Metal4 riser width
TRACK  = 0.6           # Metal5 track width
PITCH  = 1.2           # track pitch

# channel tracks, bottom up
TRACKS = ["vss", "vdd", "rd", "vcas", "g", "copy", "pb", "nb", "en", "enb", "rctop",
          "vsth", "drvsh", "drvst", "drvah", "drvat", "lg2b", "lg2d"]

# Metal4 spines left of the passives, from the channel up to their left ports
SPINES = {"vdd": 0.5, "vss": 1.7, "vdump": 3.3, "g": 4.5, "rctop": 5.7,
          "drvst": 6.9, "drvsh": 8.1}

# spines left of the filters
FILTER_SPINES = {"lg2b": 141.0, "drvah": 143.0, "drvat": 145.0}

# pins (um)
STUB         = 8.0     # TopMetal2 stubs of vss, src and g in from the left edge
RF_WIDTH     = 2.0     # TopMetal2 width (TM2.a)
SRC_WIDTH    = 3.0     # carries M1's current to Ls
SUPPLY_WIDTH = 3.0     # 48 mA at 16 mA/um
PIN_SPACE    = 4.5     # TopMetal2 pin to pin, beyond the 4 um pitch
PLATE_CLEAR  = 2.3     # TopMetal2 pin to a MIM plate, beyond TM2.b
PLATE_MARGIN = 0.6     # Metal5 plate beyond its MIM (MIM.c)
OUT_LANDING  = 4.0     # out's TopVia1 row along its Metal5 wire
SO_JOG       = 7.5     # so's Metal3 jog left, clear of out's riser
SUPPLY_JOG   = 4.0     # vdd's TopMetal1 riser off the bus
LINE         = 0.6     # lines of the static pins
STATIC_STUB  = 4.0     # their Metal3 pins in from the right edge
LINE_SPACE   = 1.4
LINE_CLEAR   = 1.0     # first line above the vss bus or the logic's pads


def place(cell, block, origin, mirror=False):
    """Place a block; with mirror its y axis is turned over (ports up)."""
    block_cell, ports = block
    cell.add(gdstk.Reference(block_cell, origin, x_reflection=mirror))
    shifted = {}
    for net, boxes in ports.items():
        if mirror:
            shifted[net] = [(x0 + origin[0], origin[1] - y1, x1 + origin[0], origin[1] - y0)
                            for x0, y0, x1, y1 in boxes]
        else:
            shifted[net] = [(x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])
                            for x0, y0, x1, y1 in boxes]
    return shifted


def overlap(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    if box[0] >= box[2] or box[1] >= box[3]:
        raise ValueError(f"wire {a} misses port {b}")
    return box


def land(cell, wire_layer, wire, port, port_layer="Metal3"):
    # vias from a port up to the wire where the two overlap
    kit.vias(cell, *overlap(wire, port), port_layer, wire_layer)


def turn(cell, a, b):
    # Via4 where a Metal4 and a Metal5 piece of one net cross
    kit.vias(cell, *overlap(a, b), "Metal4", "Metal5")


def wire(cell, layer, x0, y0, x1, y1):
    kit.rect(cell, layer, x0, y0, x1, y1)
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class Channel:
    """Metal5 tracks, each joined to Metal4 risers and drops of its net."""

    def __init__(self, cell, bottom):
        self.cell = cell
        self.y = {net: bottom + PITCH * index for index, net in enumerate(TRACKS)}
        self.spans = {}

    def top(self):
        return max(self.y.values()) + TRACK

    def reach(self, net, x0, x1):
        left, right = self.spans.get(net, (x0, x1))
        self.spans[net] = (min(left, x0), max(right, x1))

    def riser(self, net, port, x=None):
        """Metal4 from a port below the channel up to the net's track."""
        x0 = port[0] if x is None else x
        y = self.y[net]
        rise = wire(self.cell, "Metal4", x0, port[1], x0 + RISER, y + TRACK)
        if x is None:
            land(self.cell, "Metal4", rise, port)
        self.reach(net, x0, x0 + RISER)
        return rise

    def drop(self, net, port, x=None):
        """Metal4 from a port above the channel down to the net's track."""
        x0 = port[0] if x is None else x
        y = self.y[net]
        fall = wire(self.cell, "Metal4", x0, y, x0 + RISER, port[3])
        if x is None:
            land(self.cell, "Metal4", fall, port)
        self.reach(net, x0, x0 + RISER)
        return fall

    def draw(self):
        self.tracks = {}
        for net, (left, right) in self.spans.items():
            y = self.y[net]
            self.tracks[net] = wire(self.cell, "Metal5", left, y, right, y + TRACK)

    def join(self, net, metal4):
        turn(self.cell, metal4, self.tracks[net])


def jog(cell, port, x, layer="Metal5"):
    """Metal5 stub from a Metal3 port sideways to x, where a riser starts."""
    stub = wire(cell, layer, min(port[0], x), port[1], max(port[2], x + RISER), port[3])
    land(cell, layer, stub, port)
    return (x, port[1], x + RISER, port[3]), stub


def static_line(cell, x0, x1, y, right):
    """Metal2 from the foot of a Metal3 drop to a Metal3 pin at the right edge.

    The pin is a short stub, so that a global router sees it at the edge
    rather than along a line deep inside the block.
    """
    end = right - STATIC_STUB
    kit.vias(cell, x0, y, x1, y + LINE, "Metal2", "Metal3")
    wire(cell, "Metal2", x0, y, end + 1.5, y + LINE)
    kit.vias(cell, end, y, end + 1.5, y + LINE, "Metal2", "Metal3")
    stub = wire(cell, "Metal3", end, y, right, y + LINE)
    return ("Metal3", stub)


def draw(folder):
    cell = gdstk.Cell("lna_core")

    # ======================================================================
    # blocks
    # ======================================================================
    bank = place(cell, supply.draw(os.path.join(folder, "supply")), (0.0, 0.0))
    bank_top = max(box[3] for boxes in bank.values() for box in boxes)
    ya = kit.snap(bank_top + ROW_GAP)
    stage = place(cell, input_stage.draw(os.path.join(folder, "input_stage")), (X_STAGE, ya))
    buffer = place(cell, buffer_bias.draw(os.path.join(folder, "buffer_bias")), (X_BUFFER, ya))
    switch_cell = controls.draw(os.path.join(folder, "switches"), "switches", controls.SWITCHES)
    logic_cell = controls.draw(os.path.join(folder, "logic"), "logic", controls.LOGIC)
    (_, _), (switch_right, switch_top) = switch_cell[0].bounding_box()
    logic_top = logic_cell[0].bounding_box()[1][1]
    x_logic = kit.snap(X_SWITCHES + switch_right + LOGIC_GAP)
    switches = place(cell, switch_cell, (X_SWITCHES, ya + switch_top + 0.3), mirror=True)
    logic = place(cell, logic_cell, (x_logic, ya + logic_top + 0.3), mirror=True)
    row_top = cell.bounding_box()[1][1]

    channel = Channel(cell, kit.snap(row_top + CHANNEL_GAP))
    yb = kit.snap(channel.top() + 3.0)
    bias = place(cell, passives.draw(os.path.join(folder, "passives")), (X_PASSIVES, yb))
    filters = place(cell, passives.draw(os.path.join(folder, "filters"), passives.FILTERS), (X_FILTERS, yb))

    pieces = {}    # net: [Metal4 pieces to join to the track]

    def add(net, piece):
        pieces.setdefault(net, []).append(piece)

    # ======================================================================
    # signal row up into the channel
    # ======================================================================
    # out, cascode drains to the follower gate
    port = stage["out"][0]
    target = buffer["out"][0]
    out = wire(cell, "Metal5", port[0], port[1], target[2], port[3])
    land(cell, "Metal5", out, port)
    rise = wire(cell, "Metal4", target[0], port[1], target[2], target[3])
    land(cell, "Metal4", rise, target)
    turn(cell, rise, out)

    # input stage: vcas and rd jog clear of the gate risers and of out
    start, _ = jog(cell, stage["vcas"][0], stage["vcas"][0][0] + 9.0)
    rise = channel.riser("vcas", start, x=start[0])
    kit.vias(cell, start[0], start[1], start[2], start[3], "Metal4", "Metal5")
    add("vcas", rise)
    start, _ = jog(cell, stage["rd"][0], stage["rd"][0][0] - 3.2)
    rise = channel.riser("rd", start, x=start[0])
    kit.vias(cell, start[0], start[1], start[2], start[3], "Metal4", "Metal5")
    add("rd", rise)
    start, _ = jog(cell, stage["g"][0], stage["g"][0][0] - 2.6)
    rise = channel.riser("g", start, x=start[0])
    kit.vias(cell, start[0], start[1], start[2], start[3], "Metal4", "Metal5")
    add("g", rise)

    # buffer and bias
    add("rd", channel.riser("rd", buffer["rd"][0]))
    # copy rises from the right of its pad, clear of the vdd bus's vias
    port = buffer["copy"][0]
    rise = channel.riser("copy", port, x=port[2] - RISER)
    land(cell, "Metal4", rise, port)
    add("copy", rise)
    add("pb", channel.riser("pb", buffer["pb"][0]))
    add("nb", channel.riser("nb", buffer["nb"][0]))
    start, _ = jog(cell, buffer["en"][0], buffer["en"][0][2] + 2.2)
    rise = channel.riser("en", start, x=start[0])
    kit.vias(cell, start[0], start[1], start[2], start[3], "Metal4", "Metal5")
    add("en", rise)

    # buffer vdd on a Metal5 bus, up into the channel
    pads = buffer["vdd"]
    vdd_bus = wire(cell, "Metal5", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
    for pad in pads:
        land(cell, "Metal5", vdd_bus, pad)
    x = (pads[1][2] + pads[2][0]) / 2
    rise = channel.riser("vdd", (x, vdd_bus[1], x + RISER, vdd_bus[3]), x=x)
    turn(cell, rise, vdd_bus)
    add("vdd", rise)

    # switches and logic, ports on their top edges already on Metal4; nets
    # that stay inside a block have no track
    for block in (switches, logic):
        for net in TRACKS:
            if net in block:
                add(net, channel.riser(net, block[net][0], x=block[net][0][0]))

    # ======================================================================
    # passives and filters down into the channel
    # ======================================================================
    for net in ("rd", "vcas", "vsth"):
        add(net, channel.drop(net, bias[net][0]))
    add("lg2d", channel.drop("lg2d", filters["lg2d"][0]))

    # left spines of the passives
    for net in ("g", "rctop", "drvst", "drvsh"):
        x = SPINES[net]
        port = bias[net][0]
        stub = wire(cell, "Metal5", x, port[1], port[2], port[3])
        land(cell, "Metal5", stub, port)
        spine = wire(cell, "Metal4", x, channel.y[net], x + RISER, port[3])
        turn(cell, spine, stub)
        channel.reach(net, x, x + RISER)
        add(net, spine)
    for net, x in FILTER_SPINES.items():
        port = filters[net][0]
        stub = wire(cell, "Metal5", x, port[1], port[2], port[3])
        land(cell, "Metal5", stub, port)
        spine = wire(cell, "Metal4", x, channel.y[net], x + RISER, port[3])
        turn(cell, spine, stub)
        channel.reach(net, x, x + RISER)
        add(net, spine)

    # ======================================================================
    # cascode gates straight up over the passives
    # ======================================================================
    top_bias = yb + passives.BIAS.height
    top_filters = yb + passives.FILTERS.height
    for net, target, height in (("vsh", bias["vsh"][0], top_bias + 1.5),
                                ("vst", bias["vst"][0], top_bias + 2.7),
                                ("vah", filters["vah"][0], top_filters + 1.5),
                                ("vat", filters["vat"][0], top_filters + 2.7)):
        port = stage[net][0]
        rise = wire(cell, "Metal4", port[0], port[1], port[2], height + TRACK)
        land(cell, "Metal4", rise, port)
        across = wire(cell, "Metal5", min(port[0], target[0]), height,
                      max(port[2], target[2]), height + TRACK)
        turn(cell, rise, across)
        drop = wire(cell, "Metal4", target[0], target[1], target[2], height + TRACK)
        turn(cell, drop, across)
        land(cell, "Metal4", drop, target)

    # ======================================================================
    # supply: vss bus, vdd and vdump spines
    # ======================================================================
    bus = wire(cell, "Metal5", 0.0, bank_top + 2.0, max(b[2] for b in logic["vss"]) + 2.0, bank_top + 6.0)
    for port in bank["vss"]:
        if port[3] >= bank_top - 0.01:
            kit.rect(cell, "Metal5", port[0], port[1], port[2], bus[1])
    for block in (stage, buffer):
        for port in block["vss"]:
            if port[1] < ya + 2.0:
                drop = wire(cell, "Metal4", port[0], bus[1], port[2], port[3])
                land(cell, "Metal4", drop, port)
                turn(cell, drop, bus)
    for port in buffer["vss"]:
        if ya + 10.0 < port[1] < ya + 20.0:
            drop = wire(cell, "Metal4", port[0], bus[1], port[2], port[3])
            land(cell, "Metal4", drop, port)
            turn(cell, drop, bus)

    # vss spine up the left edge to the channel and the passives
    vss_top = max(p[3] for p in bias["vss"] if p[0] < X_PASSIVES + 2.0)
    spine = wire(cell, "Metal4", SPINES["vss"], bus[1], SPINES["vss"] + 1.0, vss_top)
    turn(cell, spine, bus)
    channel.reach("vss", SPINES["vss"], SPINES["vss"] + 1.0)
    add("vss", spine)
    for port in bias["vss"]:
        if port[0] < X_PASSIVES + 2.0:
            stub = wire(cell, "Metal5", SPINES["vss"], port[1], port[2], port[3])
            land(cell, "Metal5", stub, port)
            turn(cell, spine, stub)

    # passives right edge to the filters' left edge
    for port in bias["vss"]:
        if port[0] > X_PASSIVES + 2.0:
            match = [p for p in filters["vss"] if p[0] < X_FILTERS + 2.0 and abs(p[1] - port[1]) < 0.01]
            if match:
                kit.rect(cell, "Metal3", port[0], port[1], match[0][2], port[3])

    # vdd from the bank up the left edge to the channel and the passives
    port = bank["vdd"][0]
    x = SPINES["vdd"]
    pad = wire(cell, "Metal5", 0.0, port[1], 2.5, port[3])
    kit.vias(cell, *overlap(pad, port), "Metal5", "TopMetal1")
    target = bias["vdd"][0]
    spine = wire(cell, "Metal4", x, port[1], x + RISER, target[3])
    turn(cell, spine, pad)
    stub = wire(cell, "Metal5", x, target[1], target[2], target[3])
    land(cell, "Metal5", stub, target)
    turn(cell, spine, stub)
    channel.reach("vdd", x, x + RISER)
    add("vdd", spine)

    # vdump from the bank up to a Metal5 bus over the input stage
    port = bank["vdump"][0]
    x = SPINES["vdump"]
    pads = stage["vdump"]
    dump_bus = wire(cell, "Metal5", x, pads[0][1], pads[-1][2], pads[0][3])
    for pad in pads:
        land(cell, "Metal5", dump_bus, pad)
    spine = wire(cell, "Metal4", x, port[1], x + RISER, dump_bus[3])
    turn(cell, spine, dump_bus)
    foot = wire(cell, "Metal5", min(x, port[0]), port[1], max(x + RISER, port[2]), port[1] + 2.0)
    turn(cell, spine, foot)

    # ======================================================================
    # channel tracks
    # ======================================================================
    channel.draw()
    for net, items in pieces.items():
        for piece in items:
            channel.join(net, piece)

    # ======================================================================
    # pins at the outline
    # ======================================================================
    (_, _), (right, _) = cell.bounding_box()
    pins = {}

    # g, src, out and so leave by the left edge, the nearest to each, on
    # TopMetal2, which holds nothing else here. Each pin is one stub, so its
    # cut-out in the abstract holds no other metal. vss and vdd take the same
    # edge on TopMetal2, vss on the bus that carries it and vdd from the
    # buffer's bus, which draws the current.
    plate = stage["cex"][0]

    # vss, the bus's left end
    kit.vias(cell, 0.0, bus[1], STUB, bus[3], "Metal5", "TopMetal2")
    pins["vss"] = ("TopMetal2", (0.0, bus[1], STUB, bus[3]))

    # src, a Metal5 bridge into Cex's bottom plate
    y = plate[1] - PLATE_MARGIN
    wire(cell, "Metal5", 0.0, y, plate[0], y + SRC_WIDTH)
    kit.vias(cell, 0.0, y, STUB, y + SRC_WIDTH, "Metal5", "TopMetal2")
    pins["src"] = ("TopMetal2", (0.0, y, STUB, y + SRC_WIDTH))

    # g, a TopMetal1 tab into Cex's top plate
    y = kit.snap(y + SRC_WIDTH + PIN_SPACE)
    wire(cell, "TopMetal1", 0.0, y, plate[0] + PLATE_MARGIN, y + RF_WIDTH)
    kit.vias(cell, 0.0, y, STUB, y + RF_WIDTH, "TopMetal1", "TopMetal2")
    pins["g"] = ("TopMetal2", (0.0, y, STUB, y + RF_WIDTH))

    # out, up from the left end of its Metal5 wire and over Cex, clear of
    # the plates that carry g and src. M1's current comes in here from Ld,
    # so the landing holds four TopVia1 of 1.4 mA each.
    x0, x1 = out[0], out[0] + RF_WIDTH
    y = kit.snap(plate[3] + PLATE_MARGIN + PLATE_CLEAR)
    kit.cut_array(cell, "TopVia1", x0, out[1], x0 + OUT_LANDING, out[3])
    wire(cell, "TopMetal1", x0, out[1] - 0.12, x0 + OUT_LANDING, out[3] + 0.12)
    wire(cell, "TopMetal1", x0, out[1], x1, y + RF_WIDTH)
    kit.vias(cell, x0, y, x1, y + RF_WIDTH, "TopMetal1", "TopMetal2")
    wire(cell, "TopMetal2", 0.0, y, x1, y + RF_WIDTH)
    pins["out"] = ("TopMetal2", (0.0, y, x1, y + RF_WIDTH))

    # so, left on Metal3 from under out's riser, then up on Metal4
    port = buffer["so"][0]
    x0, x1 = port[0] - SO_JOG, port[0] - SO_JOG + RF_WIDTH
    y = kit.snap(y + RF_WIDTH + PIN_SPACE)
    wire(cell, "Metal3", x0, port[1], port[2], port[3])
    kit.vias(cell, x0, port[1], x1, port[3], "Metal3", "Metal4")
    wire(cell, "Metal4", x0, port[1], x1, y + RF_WIDTH)
    kit.vias(cell, x0, y, x1, y + RF_WIDTH, "Metal4", "TopMetal2")
    wire(cell, "TopMetal2", 0.0, y, x1, y + RF_WIDTH)
    pins["so"] = ("TopMetal2", (0.0, y, x1, y + RF_WIDTH))

    # vdd, TopVia1 along the whole bus so that no part of it carries more
    # than its own pad's share
    x0, x1 = vdd_bus[0], vdd_bus[0] + SUPPLY_JOG
    y = kit.snap(y + RF_WIDTH + PIN_SPACE)
    kit.vias(cell, *vdd_bus, "Metal5", "TopMetal1")
    wire(cell, "TopMetal1", x0, vdd_bus[1], x1, y + SUPPLY_WIDTH)
    kit.vias(cell, x0, y, x1, y + SUPPLY_WIDTH, "TopMetal1", "TopMetal2")
    wire(cell, "TopMetal2", 0.0, y, x1, y + SUPPLY_WIDTH)
    pins["vdd"] = ("TopMetal2", (0.0, y, x1, y + SUPPLY_WIDTH))

    # iref and en go down to the gap above the vss bus and along it to the
    # right edge, away from every RF net. iref, the left one, takes the
    # lower line, so the two never cross.
    y = bus[3] + LINE_CLEAR
    for net in ("iref", "en"):
        port = buffer[net][0]
        wire(cell, "Metal3", port[0], y, port[2], port[3])
        pins[net] = static_line(cell, port[0], port[2], y, right)
        y += LINE + LINE_SPACE

    # lg and lg2 go up off the logic's top edge and right to the edge.
    # lg2, the right one, takes the lower line.
    y = logic["lg2"][0][3] + LINE_CLEAR
    for net in ("lg2", "lg"):
        port = logic[net][0]
        wire(cell, "Metal3", port[0], port[1], port[2], y + LINE)
        pins[net] = static_line(cell, port[0], port[2], y, right)
        y += LINE + LINE_SPACE

    # labels in the top cell
    for net, (layer, box) in pins.items():
        kit.label(cell, layer, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, net)
    return cell


def main(path):
    folder = os.path.join(os.path.dirname(path), "pcells")
    cell = draw(folder)
    library = gdstk.Library("lna_core")
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)
    print(f"core: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
