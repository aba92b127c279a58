# ==========================================================================
# controls.py    enable switches and range logic, NMOS and PMOS rows
# ==========================================================================
import gdstk

from layout import kit

# --------------------------------------------------------------------------
# devices, left to right: name, type, w, l, source, gate, drain, well
# --------------------------------------------------------------------------
# NMOS and PMOS alternate along one set of columns, so every terminal owns
# its own x. Sources and drains drop into the channel between the rows,
# NMOS gates into the channel below and PMOS gates into the one above.
SWITCHES = [
    # enable inverter on vdd
    ("Men",  "n", 1.0,  0.13, "vss",   "en",    "enb",   None),
    ("Mep",  "p", 2.0,  0.13, "vdd",   "en",    "enb",   "vdd"),
    # bias switches
    # M7's switch, four 10 um fingers in parallel
    ("Ms7a", "n", 10.0, 0.13, "copy",  "en",    "pb",    None),
    ("Ms7b", "n", 10.0, 0.13, "copy",  "en",    "pb",    None),
    ("Ms7c", "n", 10.0, 0.13, "copy",  "en",    "pb",    None),
    ("Ms7d", "n", 10.0, 0.13, "copy",  "en",    "pb",    None),
    ("Mpb",  "p", 1.0,  0.13, "vdd",   "en",    "pb",    "vdd"),
    ("Mrd",  "n", 1.0,  0.13, "vss",   "enb",   "rd",    None),
    ("Mrc",  "p", 2.0,  0.13, "vdd",   "enb",   "rctop", "vdd"),
    ("Mnb",  "n", 1.0,  0.13, "vss",   "enb",   "nb",    None),
    ("Mvc",  "n", 1.0,  0.13, "vss",   "enb",   "vcas",  None),
]

# range logic on vsth: hg = NOR(lg, lg2), the delayed lg2 through two
# inverters, and one gate per cascode gate net, each held low by enb
LOGIC = [
    ("Mn1a", "n", 1.0, 0.13, "vss", "lg", "hg", None),
    ("Mn1b", "n", 1.0, 0.13, "vss", "lg2", "hg", None),
    ("Mp1a", "p", 4.0, 0.13, "vsth", "lg", "hgp", "vsth"),
    ("Mp1b", "p", 4.0, 0.13, "hgp", "lg2", "hg", "vsth"),
    ("Mn2", "n", 1.0, 0.13, "vss", "hg", "hgb", None),
    ("Mp2", "p", 2.0, 0.13, "vsth", "hg", "hgb", "vsth"),
    ("Mn3", "n", 1.0, 0.13, "vss", "lg2", "lg2b", None),
    ("Mp3", "p", 2.0, 0.13, "vsth", "lg2", "lg2b", "vsth"),
    ("Mn4", "n", 1.0, 0.13, "vss", "lg2d", "lg2s", None),
    ("Mp4", "p", 2.0, 0.13, "vsth", "lg2d", "lg2s", "vsth"),
    ("Mn5", "n", 1.0, 0.13, "vss", "lg2s", "lg2r", None),
    ("Mp5", "p", 2.0, 0.13, "vsth", "lg2s", "lg2r", "vsth"),
    ("Mn6a", "n", 2.0, 0.13, "vss", "hgb", "drvsh", None),
    ("Mn6b", "n", 2.0, 0.13, "vss", "enb", "drvsh", None),
    ("Mp6a", "p", 8.0, 0.13, "vsth", "enb", "drvshp", "vsth"),
    ("Mp6b", "p", 8.0, 0.13, "drvshp", "hgb", "drvsh", "vsth"),
    ("Mn7a", "n", 2.0, 0.13, "vss", "hg", "drvst", None),
    ("Mn7b", "n", 2.0, 0.13, "vss", "enb", "drvst", None),
    ("Mp7a", "p", 8.0, 0.13, "vsth", "enb", "drvstp", "vsth"),
    ("Mp7b", "p", 8.0, 0.13, "drvstp", "hg", "drvst", "vsth"),
    ("Mn8a", "n", 2.0, 0.13, "vss", "lg2s", "drvah", None),
    ("Mn8b", "n", 2.0, 0.13, "vss", "enb", "drvah", None),
    ("Mp8a", "p", 8.0, 0.13, "vsth", "enb", "drvahp", "vsth"),
    ("Mp8b", "p", 8.0, 0.13, "drvahp", "lg2s", "drvah", "vsth"),
    ("Mn9a", "n", 2.0, 0.13, "vss", "lg2r", "drvat", None),
    ("Mn9b", "n", 2.0, 0.13, "vss", "enb", "drvat", None),
    ("Mp9a", "p", 8.0, 0.13, "vsth", "enb", "drvatp", "vsth"),
    ("Mp9b", "p", 8.0, 0.13, "drvatp", "lg2r", "drvat", "vsth"),
]

# --------------------------------------------------------------------------
# floorplan (um)
# --------------------------------------------------------------------------
GAP     = 1.3      # Activ to Activ along the row
STRIP   = 0.29     # Metal1 over a source or drain, wide enough for Via1
TRACK   = 0.3      # channel track width
PITCH   = 0.6      # channel track pitch
MARGIN  = 0.9      # row edge to the first track
PAD     = 0.3      # gate contact pad
PORT    = 1.0      # port pad side
WELL    = 0.31     # NWell around PMOS Activ
TIE_EVERY = 6      # devices between tie columns


def nmos(width, length):
    return ("nmos", {"model": "sg13_lv_nmos", "w": f"{width:g}u", "l": f"{length:g}u", "ng": "1", "m": "1"})


def pmos(width, length):
    return ("pmos", {"model": "sg13_lv_pmos", "w": f"{width:g}u", "l": f"{length:g}u", "ng": "1", "m": "1"})


def stack(cell, x0, y0, x1, y1, bottom, top):
    # one column of cuts, so a narrow strip keeps its plain cut space
    first, last = kit.METALS.index(bottom), kit.METALS.index(top)
    for layer in kit.METALS[first:last + 1]:
        kit.rect(cell, layer, x0, y0, x1, y1)
    for level in range(first, last):
        cut = kit.CUTS[level]
        size, space, enclosure = kit.CUT_RULES[cut]
        half = min(x1 - x0, size + 2 * enclosure) / 2
        middle = (x0 + x1) / 2
        kit.cut_array(cell, cut, middle - half, y0, middle + half, y1)


def tracks(nets, start, step):
    return {net: start + step * index for index, net in enumerate(nets)}


# --------------------------------------------------------------------------
# block
# --------------------------------------------------------------------------
def draw(devices_folder, name, devices):
    specs = {}
    for device_name, kind, width, length, *_ in devices:
        specs[f"{name}_{device_name}"] = (nmos if kind == "n" else pmos)(width, length)
    tie_height = max(width for _, kind, width, *_ in devices if kind == "n")
    specs[f"{name}_ptap"] = ("ptap1", {"w": "1u", "l": f"{max(tie_height, 1.0):g}u"})
    specs[f"{name}_ntap"] = ("ntap1", {"w": "1u", "l": "2u"})
    device = kit.devices(specs, devices_folder)
    cell = gdstk.Cell(name)
    wells = list(dict.fromkeys(well for *_, well in devices if well))

    def place(device_name, x, y):
        cell.add(gdstk.Reference(device[f"{name}_{device_name}"], (kit.snap(x), kit.snap(y))))

    # ======================================================================
    # columns and channels
    # ======================================================================
    n_top = max(width for _, kind, width, *_ in devices if kind == "n")
    p_height = max(width for _, kind, width, *_ in devices if kind == "p")
    middle_nets = []
    lower_nets, upper_nets = [], []
    for _, kind, _, _, source, gate, drain, _ in devices:
        for net in (source, drain):
            if net not in middle_nets:
                middle_nets.append(net)
        gates = lower_nets if kind == "n" else upper_nets
        if gate not in gates:
            gates.append(gate)
    for net in ["vss"] + list(wells):
        if net not in middle_nets:
            middle_nets.append(net)

    middle = tracks(middle_nets, n_top + MARGIN, PITCH)
    p_bottom = middle[middle_nets[-1]] + TRACK + MARGIN + WELL
    lower = tracks(lower_nets, -MARGIN - 0.7 - TRACK, -PITCH)
    upper = tracks(upper_nets, p_bottom + p_height + MARGIN + 0.7, PITCH)
    channel = {}
    for layer, table in (("Metal2", middle), ("Metal3", lower), ("Metal3", upper)):
        for net, y in table.items():
            channel.setdefault(net, []).append((layer, y))

    # ======================================================================
    # rows
    # ======================================================================
    x = 0.0
    reach = {}        # net: (leftmost x, rightmost x) of its taps on each track

    def tap(net, layer, y, x_at):
        left, right = reach.get((net, layer, y), (x_at, x_at))
        reach[(net, layer, y)] = (min(left, x_at), max(right, x_at))

    well_boxes = {}

    def substrate_tie(x):
        place("ptap", x, 0.0)
        stack(cell, x + 0.355, 0.2, x + 0.645, tie_height - 0.2, "Metal1", "Metal3")
        kit.rect(cell, "Metal3", x + 0.355, 0.2, x + 0.645, middle["vss"] + TRACK)
        kit.vias(cell, x + 0.355, middle["vss"], x + 0.645, middle["vss"] + TRACK, "Metal2", "Metal3")
        tap("vss", "Metal2", middle["vss"], x + 0.5)

    def well_tie(x, well):
        place("ntap", x, p_bottom)
        stack(cell, x + 0.355, p_bottom + 0.2, x + 0.645, p_bottom + 1.8, "Metal1", "Metal3")
        y = middle[well]
        kit.rect(cell, "Metal3", x + 0.355, y, x + 0.645, p_bottom + 1.8)
        kit.vias(cell, x + 0.355, y, x + 0.645, y + TRACK, "Metal2", "Metal3")
        tap(well, "Metal2", y, x + 0.5)
        box = well_boxes.setdefault(well, [x - 0.24, p_bottom - WELL, x + 1.24, p_bottom + 2.24])
        box[2] = max(box[2], x + 1.24)
        box[3] = max(box[3], p_bottom + 2.24)

    # substrate tie at the start of the NMOS row
    substrate_tie(x)
    x += 1.0 + GAP

    for index, (device_name, kind, width, length, source, gate, drain, well) in enumerate(devices):
        # LU.a and LU.b want a tie within 20 um of every device
        if index and index % TIE_EVERY == 0:
            substrate_tie(x)
            for open_well in well_boxes:
                well_tie(x, open_well)
            x += 1.0 + GAP

        span = 0.3 + length + 0.38
        bottom = 0.0 if kind == "n" else p_bottom
        place(device_name, x, bottom)
        if kind == "p":
            box = well_boxes.setdefault(well, [x - WELL, bottom - WELL, x + span + WELL, bottom + p_height + WELL])
            box[2] = x + span + WELL
            box[3] = max(box[3], bottom + p_height + WELL)

        # source and drain: Metal1 to Metal3 over the strip, Metal3 to the track
        for net, centre in ((source, x + 0.15), (drain, x + span - 0.15)):
            x0, x1 = centre - STRIP / 2, centre + STRIP / 2
            stack(cell, x0, bottom + 0.05, x1, bottom + width - 0.05, "Metal1", "Metal3")
            y = middle[net]
            if kind == "n":
                kit.rect(cell, "Metal3", x0, bottom + 0.05, x1, y + TRACK)
            else:
                kit.rect(cell, "Metal3", x0, y, x1, bottom + width - 0.05)
            kit.vias(cell, x0, y, x1, y + TRACK, "Metal2", "Metal3")
            tap(net, "Metal2", y, centre)

        # gate: poly out of the row end to a pad, Metal2 to its track
        centre = x + 0.3 + length / 2 + 0.04
        poly = (x + 0.34, x + 0.34 + length)
        if kind == "n":
            pad = (-0.4 - PAD, -0.4)
            kit.rect(cell, "GatPoly", poly[0], pad[1] - 0.05, poly[1], -0.1)
            y = lower[gate]
            metal = (y, pad[1])
        else:
            top = bottom + width
            pad = (top + 0.4, top + 0.4 + PAD)
            kit.rect(cell, "GatPoly", poly[0], top + 0.1, poly[1], pad[0] + 0.05)
            y = upper[gate]
            metal = (pad[0], y + TRACK)
        kit.contacts(cell, centre - PAD / 2, pad[0], centre + PAD / 2, pad[1], "GatPoly")
        stack(cell, centre - PAD / 2, pad[0], centre + PAD / 2, pad[1], "Metal1", "Metal2")
        kit.rect(cell, "Metal2", centre - PAD / 2, metal[0], centre + PAD / 2, metal[1])
        kit.vias(cell, centre - PAD / 2, y, centre + PAD / 2, y + TRACK, "Metal2", "Metal3")
        tap(gate, "Metal3", y, centre)

        x += span + GAP

        # well tap after the last device of its well
        later = [d[7] for d in devices[index + 1:] if d[1] == "p"]
        if kind == "p" and well not in later:
            well_tie(x, well)
            x += 1.0 + GAP

    for box in well_boxes.values():
        kit.rect(cell, "NWell", *box)

    # ======================================================================
    # tracks, one Metal4 riser a net at the right, ports below the block
    # ======================================================================
    nets = list(dict.fromkeys(middle_nets + lower_nets + upper_nets))
    x_riser = x + 1.0
    port_y = min(lower.values()) - 2.0 if lower else -3.0
    ports = {}
    for net in nets:
        left = min(reach[key][0] for key in reach if key[0] == net)
        for layer, y in channel[net]:
            kit.rect(cell, layer, left - TRACK / 2, y, x_riser + PORT, y + TRACK)
            kit.vias(cell, x_riser, y, x_riser + PORT, y + TRACK, layer, "Metal4")
        top = max(y for _, y in channel[net]) + TRACK
        kit.rect(cell, "Metal4", x_riser, port_y, x_riser + PORT, top)
        kit.vias(cell, x_riser, port_y, x_riser + PORT, port_y + PORT, "Metal3", "Metal4")
        ports[net] = [tuple(kit.snap(v) for v in (x_riser, port_y, x_riser + PORT, port_y + PORT))]
        x_riser += PORT + 0.6
    return cell, ports
