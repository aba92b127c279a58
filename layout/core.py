# ==========================================================================
# core.py    lna_core: blocks placed and joined on Metal4 and Metal5
# ==========================================================================
import os
import sys

import gdstk

from layout import buffer_bias, input_stage, kit, passives

# block origins (um)
INPUT_STAGE = (12.0, 0.0)
BUFFER_BIAS = (82.0, 0.0)
PASSIVES    = (12.0, 50.0)


def place(cell, block, origin):
    block_cell, ports = block
    cell.add(gdstk.Reference(block_cell, origin))
    shifted = {}
    for net, boxes in ports.items():
        shifted[net] = [(x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])
                        for x0, y0, x1, y1 in boxes]
    return shifted


def overlap(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    if box[0] >= box[2] or box[1] >= box[3]:
        raise ValueError(f"wire {a} misses port {b}")
    return box


def land(cell, wire_layer, wire, port):
    # vias from a Metal3 port up to the wire where the two overlap
    kit.vias(cell, *overlap(wire, port), "Metal3", wire_layer)


def turn(cell, a, b):
    # Via4 where a Metal4 and a Metal5 piece of one net cross
    kit.vias(cell, *overlap(a, b), "Metal4", "Metal5")


def wire(cell, layer, x0, y0, x1, y1):
    kit.rect(cell, layer, x0, y0, x1, y1)
    return (x0, y0, x1, y1)


def draw(folder):
    cell = gdstk.Cell("lna_core")
    stage = place(cell, input_stage.draw(os.path.join(folder, "input_stage")), INPUT_STAGE)
    buffer = place(cell, buffer_bias.draw(os.path.join(folder, "buffer_bias")), BUFFER_BIAS)
    filters = place(cell, passives.draw(os.path.join(folder, "passives")), PASSIVES)

    # out, cascode drains to the follower gate
    out = wire(cell, "Metal5", stage["out"][0][0], 15.6, buffer["out"][0][2], 16.6)
    land(cell, "Metal5", out, stage["out"][0])
    land(cell, "Metal5", out, buffer["out"][0])

    # vst, straight up to the filter's top edge
    port = stage["vst"][0]
    stub = wire(cell, "Metal5", port[0], port[1], 83.4, port[3])
    land(cell, "Metal5", stub, port)
    rise = wire(cell, "Metal4", 82.2, port[1], 83.4, filters["vst"][0][3])
    turn(cell, rise, stub)
    land(cell, "Metal4", rise, filters["vst"][0])

    # vsh, up its own column and over the top of the filters
    port = stage["vsh"][0]
    rise = wire(cell, "Metal4", port[0], port[1], port[2], 158.5)
    land(cell, "Metal4", rise, port)
    target = filters["vsh"][0]
    over = wire(cell, "Metal5", target[0], 157.5, port[2], 158.5)
    turn(cell, rise, over)
    drop = wire(cell, "Metal4", target[0], target[1], target[2], 158.5)
    turn(cell, drop, over)
    land(cell, "Metal4", drop, target)

    # vcas
    port = stage["vcas"][0]
    target = filters["vcas"][0]
    stub = wire(cell, "Metal5", port[0], port[1], 47.0, port[3])
    land(cell, "Metal5", stub, port)
    rise = wire(cell, "Metal4", 46.0, port[1], 47.0, 47.5)
    turn(cell, rise, stub)
    across = wire(cell, "Metal5", 46.0, 46.5, target[2], 47.5)
    turn(cell, rise, across)
    drop = wire(cell, "Metal4", target[0], 46.5, target[2], target[3])
    turn(cell, drop, across)
    land(cell, "Metal4", drop, target)

    # rd, replica node to the PMOS copies and to Rb and Cr
    port = stage["rd"][0]
    stub = wire(cell, "Metal5", port[0], port[1], 59.0, port[3])
    land(cell, "Metal5", stub, port)
    rise = wire(cell, "Metal4", 58.0, port[1], 59.0, 35.5)
    turn(cell, rise, stub)
    target = filters["rd"][0]
    copies = buffer["rd"][0]
    across = wire(cell, "Metal5", target[0], 34.5, copies[2], 35.5)
    turn(cell, rise, across)
    land(cell, "Metal5", across, copies)
    drop = wire(cell, "Metal4", target[0], 34.5, target[2], target[3])
    turn(cell, drop, across)
    land(cell, "Metal4", drop, target)

    # g, from Rb to the input stage
    port = stage["g"][0]
    target = filters["g"][0]
    rise = wire(cell, "Metal4", port[0], port[1], port[2], target[3])
    land(cell, "Metal4", rise, port)
    across = wire(cell, "Metal4", target[0], target[1], port[2], target[3])
    land(cell, "Metal4", across, target)

    # vdd bus over the top of the input stage and the buffer
    bus = wire(cell, "Metal5", stage["vdd"][0][0], 19.05, buffer["vdd"][-1][2], 23.0)
    for port in stage["vdd"] + buffer["vdd"]:
        land(cell, "Metal5", bus, port)
    rise = wire(cell, "Metal4", 70.5, bus[1], 71.5, 31.0)
    turn(cell, rise, bus)
    target = filters["vdd"][0]
    spine = left_spine(cell, 3.5, 30.0, rise, target)

    # vss bus under the blocks, and up the left side
    bus = wire(cell, "Metal5", 0.0, -5.0, buffer["vss"][-1][2], -1.0)
    for port in stage["vss"]:
        if port[1] < 5.0:
            drop = wire(cell, "Metal4", port[0], bus[1], port[2], port[3])
            land(cell, "Metal4", drop, port)
            turn(cell, drop, bus)
    for port in buffer["vss"][1:]:
        drop = wire(cell, "Metal4", port[0], bus[1], port[2], port[3])
        land(cell, "Metal4", drop, port)
        turn(cell, drop, bus)
    spine = wire(cell, "Metal4", 0.0, bus[1], 2.0, max(p[3] for p in filters["vss"]))
    turn(cell, spine, bus)
    for port in filters["vss"]:
        if port[0] < 20.0:
            stub = wire(cell, "Metal5", 0.0, port[1], port[2], port[3])
            land(cell, "Metal5", stub, port)
            turn(cell, spine, stub)

    # range driver outputs to the gate filters
    for net, track, channel in (("drv", 7.5, 26.0), ("lgb", 5.5, 28.0)):
        port = buffer[net][0]
        column = 77.0 if net == "drv" else 79.0
        stub = wire(cell, "Metal5", column, port[1], port[2], port[3])
        land(cell, "Metal5", stub, port)
        rise = wire(cell, "Metal4", column, port[1], column + 1.0, channel + 1.0)
        turn(cell, rise, stub)
        left_spine(cell, track, channel, rise, filters[net][0])

    # driver supply vsth
    port = buffer["vsth"][0]
    target = filters["vsth"][0]
    stub = wire(cell, "Metal5", port[0], port[1], target[2], port[3])
    land(cell, "Metal5", stub, port)
    rise = wire(cell, "Metal4", target[0], port[1], target[2], target[3])
    turn(cell, rise, stub)
    land(cell, "Metal4", rise, target)

    # port labels
    labels = {
        "g":    ("Metal4", stage["g"][0]),
        "src":  ("Metal3", stage["src"][0]),
        "out":  ("Metal5", out),
        "so":   ("Metal3", buffer["so"][0]),
        "lg":   ("Metal3", buffer["lg"][0]),
        "iref": ("Metal3", buffer["iref"][0]),
        "vdd":  ("Metal5", (stage["vdd"][0][0], 19.05, stage["vdd"][0][2], 23.0)),
        "vss":  ("Metal5", (0.0, -5.0, 2.0, -1.0)),
    }
    for net, (layer, box) in labels.items():
        kit.label(cell, layer, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, net)
    return cell


def left_spine(cell, track, channel, rise, target):
    """Metal5 along a channel to a Metal4 track at the left, up to a port."""
    across = wire(cell, "Metal5", track, channel, rise[2], channel + 1.0)
    turn(cell, rise, across)
    spine = wire(cell, "Metal4", track, channel, track + 1.0, target[3])
    turn(cell, spine, across)
    stub = wire(cell, "Metal5", track, target[1], target[2], target[3])
    turn(cell, spine, stub)
    land(cell, "Metal5", stub, target)
    return spine


def main(path):
    folder = os.path.join(os.path.dirname(path), "pcells")
    cell = draw(folder)
    library = gdstk.Library("lna_core")
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)
    print(f"core: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
