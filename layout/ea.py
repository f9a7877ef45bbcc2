# Error amplifier layout

import os
import re

from parts import LAYERS, label, pcell, place, rect

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PORTS = ("vdd vss inp inn fbp fbn ota_outp ota_outn outp outn auxp auxn vcm ib pd_h pd_hb "
         "cfon_h cfon_hb cfsh_h cfsh_hb cmfb_out cmfb_in").split()
RAILS = ("vdd", "vss")

# sizes in um
TRACK_WIDTH = 0.3
RAIL_WIDTH = 0.8
TRACK_PITCH = 0.8
TRUNK_PITCH = 1.0
FINGER_MAX = 10.0
GAP = 1.2
CAP_UNIT = 57.5
CAP_PITCH = CAP_UNIT + 3.0
RF_SEGMENTS = 57
RF_PITCH = 1.4


def read_subckt(path, name):
    text = re.sub(r"\n\+", " ", open(path).read())
    ports = []
    devices = []
    inside = False
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            ports = words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            nets = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=") for word in words[1:] if "=" in word)
            devices.append({"name": words[0], "nets": nets[:-1], "model": nets[-1],
                            "values": values})
    return ports, devices


def microns(text):
    scale = {"p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def flat_devices():
    """Devices of ea_ota and ea_network, their nets named as in ea."""
    _, instances = read_subckt(os.path.join(ROOT, "spice/ea.spice"), "ea")
    devices = {}
    for instance in instances:
        if instance["model"] not in ("ea_ota", "ea_network"):
            continue
        ports, children = read_subckt(os.path.join(ROOT, "spice/%s.spice" % instance["model"]),
                                      instance["model"])
        mapping = dict(zip(ports, instance["nets"]))
        prefix = instance["name"][1:].lower()
        for child in children:
            values = child["values"]
            devices[child["name"][1:]] = {
                "model": child["model"],
                "nets": [mapping.get(net, "%s.%s" % (prefix, net)) for net in child["nets"]],
                "w": microns(values["w"]) if "w" in values else None,
                "l": microns(values["l"]) if "l" in values else None,
                "ng": int(values.get("ng", 1)),
            }
    return devices


def finger_width(device):
    # Keep fingers within 10 um, so that every PMOS lies within LU.a of its well tie.
    fingers = device["ng"]
    while device["w"] / fingers > FINGER_MAX + 1e-9:
        fingers *= 2
    return device["w"] / fingers


def track_width(net):
    return RAIL_WIDTH if net in RAILS else TRACK_WIDTH


class Board:
    """The top cell, with the first Metal1 pad of each net kept for its label."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.pads = {}

    def box(self, name, x1, y1, x2, y2):
        return rect(self.cell, name, x1, y1, x2, y2)

    def cut(self, name, x, y):
        self.box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via1(self, x, y, net, horizontal=False):
        ex, ey = (0.145, 0.105) if horizontal else (0.105, 0.145)
        self.cut("Via1", x, y)
        pad = self.box("Metal1", x - ex, y - ey, x + ex, y + ey)
        self.box("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.pads.setdefault(net, pad)

    def via2(self, x, y):
        self.cut("Via2", x, y)
        self.box("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def via3(self, x, y):
        # Metal4 pads of 0.4 um meet M4.d where no trunk runs through them
        self.cut("Via3", x, y)
        self.box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via4(self, x, y):
        self.cut("Via4", x, y)
        self.box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("Metal5", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def cell_boxes(layout, cell, name):
    index = layout.layer(*LAYERS[name])
    return [item.shape().dbbox().transformed(item.dtrans())
            for item in cell.begin_shapes_rec(index).each() if not item.shape().is_text()]


class Unit:
    """A placed PCell; each terminal is the (x, y, net) of a Via1 that leaves upwards."""

    def __init__(self):
        self.terminals = []
        self.width = 0.0
        self.height = 0.0


def mos_unit(board, kind, finger, length, fingers, nets, x, y):
    drain, gate, source = nets
    cell = pcell(board.layout, "nmosHV" if kind == "n" else "pmosHV",
                 w="%gu" % round(finger * fingers, 4), l="%gu" % length, ng=fingers)
    place(board.cell, cell, x, y)
    strips = sorted(cell_boxes(board.layout, cell, "Metal1"), key=lambda box: box.left)
    polys = sorted(cell_boxes(board.layout, cell, "GatPoly"), key=lambda box: box.left)
    unit = Unit()
    top = y + strips[0].top

    # take sources and drains up from alternate strips
    for index, strip in enumerate(strips):
        net = source if index % 2 == 0 else drain
        unit.terminals.append((x + strip.center().x, top - 0.305, net))

    # strap the gates above the fingers and contact them past the last strip
    gate_x = x + strips[-1].center().x + 0.6
    left = x + polys[0].left
    board.box("GatPoly", left, top + 0.1, gate_x + 0.2, top + 0.75)
    for cx in [x + poly.center().x for poly in polys] + [gate_x]:
        board.box("Cont", cx - 0.08, top + 0.38, cx + 0.08, top + 0.54)
    board.box("Metal1", left + 0.05, top + 0.31, gate_x + 0.145, top + 0.61)
    unit.terminals.append((gate_x, top + 0.46, gate))

    # land every terminal on a Via1
    for tx, ty, net in unit.terminals:
        board.via1(tx, ty, net, horizontal=(net == gate and tx == gate_x))
    unit.width = gate_x + 0.35 - x
    unit.height = top + 0.75 - y
    return unit


def resistor_unit(board, width, length, nets, x, y, segments=1):
    first, last = nets
    cell = pcell(board.layout, "rppd", w="%gu" % width, l="%gu" % length, b=0,
                 NumberOfSegments=segments, SegmentConnection="Serial",
                 SegmentSpacing="%gu" % RF_PITCH)
    margin = 1.0
    place(board.cell, cell, x + margin, y)
    heads = cell_boxes(board.layout, cell, "Metal1")
    lower = sorted([head for head in heads if head.top < 0.0], key=lambda box: box.left)
    upper = sorted([head for head in heads if head.bottom > length and head.width() < width + 0.1],
                   key=lambda box: box.left)
    unit = Unit()

    # lift the first end from its bottom head on the left
    cy = y + lower[0].center().y
    board.box("Metal1", x + 0.155, cy - 0.15, x + margin + lower[0].right, cy + 0.15)
    board.via1(x + 0.3, cy, first, horizontal=True)
    unit.terminals.append((x + 0.3, cy, first))

    # take the last end from its top head, or lift it on the right
    right = x + margin + cell.dbbox().right
    if segments % 2 == 1:
        end = upper[-1]
        cx, cy = x + margin + end.center().x, y + end.center().y
        unit.width = right + 0.6 - x
    else:
        cx = right + 0.6
        board.box("Metal1", x + margin + lower[-1].left, cy - 0.15, cx + 0.145, cy + 0.15)
        unit.width = cx + 0.5 - x
    board.via1(cx, cy, last, horizontal=True)
    unit.terminals.append((cx, cy, last))
    unit.height = cell.dbbox().top
    return unit


class Row:
    """Units side by side; each item is (device, fingers[, finger width]), a dummy
    ("dummy", fingers, finger width, l), a resistor (device,) or a string
    (device, first net, last net, segments, segment length)."""

    def __init__(self, kind, items, ring=False):
        self.kind = kind
        self.items = items
        self.ring = ring
        self.terminals = []


def build_row(board, row, devices, y):
    """Places a row with its body tie at x = 0 and returns its top and right edge."""
    x = 2.4
    heights = []
    for item in row.items:
        if row.kind in "np" and item[0] == "dummy":
            rail = "vss" if row.kind == "n" else "vdd"
            unit = mos_unit(board, row.kind, item[2], item[3], item[1], (rail, rail, rail), x, y)
        elif row.kind in "np":
            device = devices[item[0]]
            finger = item[2] if len(item) > 2 else finger_width(device)
            unit = mos_unit(board, row.kind, finger, device["l"], item[1], device["nets"][:3], x, y)
        elif len(item) > 1:
            unit = resistor_unit(board, devices[item[0]]["w"], item[4], item[1:3], x, y, item[3])
        else:
            device = devices[item[0]]
            unit = resistor_unit(board, device["w"], device["l"], device["nets"][:2], x, y)
        row.terminals.extend(unit.terminals)
        heights.append(unit.height)
        x += unit.width + GAP
    top = y + max(heights)
    right = x - GAP + 1.0

    # tie the substrate below an NMOS row
    if row.kind == "n":
        board.box("ThickGateOx", 2.1, y - 0.6, right - 0.3, top + 0.3)
        place(board.cell, pcell(board.layout, "ptap1", w="%gu" % round(right + 1.0, 3), l="0.78u"),
              0.0, y - 1.9)
        board.via1(0.6, y - 1.51, "vss")
        row.terminals.append((0.6, y - 1.51, "vss"))

    # close the ring with sides that abut the strips, so that no contacts overlap
    if row.ring:
        side = pcell(board.layout, "ptap1", w="0.78u", l="%gu" % round(top + 0.9 - (y - 1.12), 3))
        place(board.cell, side, 1.0, y - 1.12)
        place(board.cell, side, right + 0.22, y - 1.12)
        place(board.cell, pcell(board.layout, "ptap1", w="%gu" % round(right, 3), l="0.78u"),
              1.0, top + 0.9)
        top += 1.7

    # tie the well below a PMOS row
    if row.kind == "p":
        board.box("ThickGateOx", 2.0, y - 0.7, right, top + 0.3)
        place(board.cell, pcell(board.layout, "ntap1", w="%gu" % round(right + 1.0, 3), l="1u"),
              0.0, y - 2.2)
        board.box("NWell", -0.24, y - 2.44, right + 1.24, top + 0.9)
        board.via1(0.6, y - 1.7, "vdd")
        row.terminals.append((0.6, y - 1.7, "vdd"))
    return top + 0.6, right + 1.5


class Channel:
    """Metal3 tracks above a row, one for each net that leaves the row."""

    def __init__(self, y0, terminals):
        self.terminals = terminals
        self.tracks = {}
        y = y0 + 0.6
        for _, _, net in terminals:
            if net in self.tracks:
                continue
            y += track_width(net) / 2.0
            self.tracks[net] = y
            y += track_width(net) / 2.0 + TRACK_PITCH - TRACK_WIDTH
        self.y1 = y + 0.4


def draw_tracks(board, channel, trunks, stubs=True):
    spans = {}
    for x, y, net in channel.terminals:
        track = channel.tracks[net]
        if stubs:
            board.box("Metal2", x - 0.1, y, x + 0.1, track + 0.145)
            board.via2(x, track)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        y = channel.tracks[net]
        if net in trunks:
            low, high = min(low, trunks[net]), max(high, trunks[net])
            board.via3(trunks[net], y)
        half = track_width(net) / 2.0
        board.box("Metal3", low - 0.25, y - half, high + 0.25, y + half)


def assign_trunks(channels, blocked):
    """Gives each net that spans channels a Metal4 column near the middle of its pins."""
    reach = {}
    where = {}
    for index, channel in enumerate(channels):
        for x, _, net in channel.terminals:
            low, high = reach.get(net, (index, index))
            reach[net] = (min(low, index), max(high, index))
            where.setdefault(net, []).append(x)
    used = list(blocked)
    trunks = {}
    spans = {}
    for net in sorted(reach, key=lambda net: reach[net][0] - reach[net][1]):
        low, high = reach[net]
        if low == high:
            continue
        y0 = channels[low].tracks[net] - 0.5
        y1 = channels[high].tracks[net] + 0.5
        xs = sorted(where[net])
        middle = round(xs[len(xs) // 2] * 5) / 5.0
        width = track_width(net)

        # step outwards from the middle until the column is free
        step = 0
        while True:
            offset = (step + 1) // 2 * TRUNK_PITCH * (1 if step % 2 else -1)
            x = middle + offset
            if x > 1.0 and all(abs(x - ux) > (width + uw) / 2.0 + 0.4 or y1 < uy0 or y0 > uy1
                               for ux, uw, uy0, uy1 in used):
                break
            step += 1
        used.append((x, width, y0, y1))
        trunks[net] = x
        spans[net] = (y0, y1)
    return trunks, spans


def placement(devices):
    """Rows from the bottom of the cell."""
    def split(name, parts):
        device = devices[name]
        fingers = round(device["w"] / finger_width(device))
        assert fingers % parts == 0, name
        return (name, fingers // parts)

    main_p, main_n = split("Min_p", 4), split("Min_n", 4)
    aux_p, aux_n = split("Maux_p", 2), split("Maux_n", 2)
    tail = split("Mtail", 4)
    source_p, source_n = split("Msrc_p", 2), split("Msrc_n", 2)
    cascode_p, cascode_n = split("Mpc_p", 2), split("Mpc_n", 2)

    # interleave the sinks and their references
    sinks = [("dummy", 1, 8.0, 1.0), ("Msink_p", 1), ("Msinkc_n", 1), ("Msinkc_p", 1),
             ("Msink_n", 1), ("Mbsd", 1), ("Msink_n", 1), ("Msinkc_p", 1),
             ("Msinkc_n", 1), ("Msink_p", 1), ("dummy", 1, 8.0, 1.0), ("Mcm_nd", 2)]
    sink_cascodes = [("dummy", 1, 10.0, 1.5), ("Mnc_p", 2), ("Mnc_n", 2), ("Mbsc", 1),
                     ("Mcm_ndc", 2), ("Mnc_n", 2), ("Mnc_p", 2), ("dummy", 1, 10.0, 1.5),
                     ("Mbcd", 1)]

    # mirror the sense pairs and interleave the vbn family in 4 um fingers
    sense = [("dummy", 1, 10.0, 1.0), ("Mcm_ap", 1), ("Mcm_ar", 1), ("Mcm_br", 1),
             ("Mcm_bp", 1), ("Mcm_bp", 1), ("Mcm_br", 1), ("Mcm_ar", 1),
             ("Mcm_ap", 1), ("dummy", 1, 10.0, 1.0)]
    tails = [("dummy", 1, 4.0, 1.0), tail, ("Maux_tp", 2, 4.0), ("Mcm_ta", 2, 4.0), tail,
             ("Mbnd", 1), ("Mbp", 1), ("Mbnd", 1), tail,
             ("Mcm_tb", 2, 4.0), ("Maux_tn", 2, 4.0), tail, ("dummy", 1, 4.0, 1.0)]

    # put both input pairs in common centroid, inside the ring with the switches
    switches = [("Mon_pn", 2), ("Msh_pn", 1), ("Mpd_bn", 1),
                ("Mpd_bs", 1), ("Mpd_bnc", 1), ("Mpd_cmfb", 1),
                ("Msh_nn", 1), ("Mon_nn", 2)]
    inputs = [("dummy", 2, 10.0, 1.0), main_p, main_n, main_n, main_p,
              aux_p, aux_n, aux_n, aux_p,
              main_p, main_n, main_n, main_p, ("dummy", 2, 10.0, 1.0)]

    # interleave the PMOS sources with the ib mirror, then the cascodes and loads
    sources = [("dummy", 1, 10.0, 1.0), source_p, source_n, ("Mib", 1), ("Mbn", 1),
               ("Mbs", 1), ("Mbc", 1), ("Mbn", 1), source_n, source_p, ("dummy", 1, 10.0, 1.0)]
    cascodes = [("dummy", 1, 8.0, 0.45), cascode_p, cascode_n, ("Mibc", 2),
                cascode_n, cascode_p, ("dummy", 1, 8.0, 0.45)]
    loads = [("dummy", 1, 10.0, 1.0), ("Mcm_d", 1), ("Mcm_m", 1), ("Mcm_r", 2), ("Mcm_m", 1),
             ("Mcm_d", 1), ("dummy", 1, 10.0, 1.0),
             ("Mbpd", 1), ("Mpd_ib", 1), ("Mpd_bpc", 1), ("Mpd_cmd", 1),
             ("Mon_pp", 2), ("Msh_pp", 1), ("Msh_np", 1), ("Mon_np", 2)]

    # interleave the input and feedback segments, the degeneration at the ends
    segments = ["Rdeg_p"]
    for index in range(1, 5):
        order = ["Rin_p%d", "Rfb_n%d", "Rin_n%d", "Rfb_p%d"]
        if index % 2 == 0:
            order.reverse()
        segments.extend(name % index for name in order)
    segments.append("Rdeg_n")

    # fold each Rf into one PCell
    # An odd count puts the summing-node end at the top, next to its channel. The
    # segment length is rounded to the grid, 0.007 % over the schematic's string.
    length = round(devices["Rf_p1"]["l"] * 10 / RF_SEGMENTS, 2)
    resistors = [(name,) for name in segments]
    resistors += [("Rf_p1", "outp", "sumn", RF_SEGMENTS, length),
                  ("Rf_n1", "outn", "sump", RF_SEGMENTS, length)]

    # stack the rows so that the folding and summing nodes stay short
    return [Row("n", sinks + sink_cascodes), Row("n", sense + tails),
            Row("n", switches + inputs, ring=True), Row("p", sources + cascodes + loads),
            Row("r", resistors)]


def check_sizes(rows, devices):
    """Holds every drawn width and resistor length to the schematic's."""
    drawn = {}
    for row in rows:
        for item in row.items:
            if item[0] == "dummy":
                continue
            if row.kind in "np":
                finger = item[2] if len(item) > 2 else finger_width(devices[item[0]])
                drawn[item[0]] = drawn.get(item[0], 0.0) + finger * item[1]
            elif len(item) > 1:
                drawn[item[0].rstrip("0123456789")] = item[3] * item[4]
            else:
                drawn[item[0]] = devices[item[0]]["l"]
    strings = {}
    for name, device in devices.items():
        if name.startswith("Rf_"):
            key = name.rstrip("0123456789")
            strings[key] = strings.get(key, 0.0) + device["l"]
        elif device["model"] == "rppd":
            assert abs(drawn[name] - device["l"]) < 1e-6, name
        elif device["model"].startswith("sg13_hv"):
            assert abs(drawn.get(name, 0.0) - device["w"]) < 1e-6, name
    for key, total in strings.items():
        assert abs(drawn[key] / total - 1.0) < 1e-3, key


def cap_array(board, y0):
    """Two rows of cmim units about a shared channel, in common centroid."""
    cell = pcell(board.layout, "cmim", w="%gu" % CAP_UNIT, l="%gu" % CAP_UNIT)
    channel_y0 = y0 + CAP_UNIT + 3.8
    channel_y1 = channel_y0 + 6.0
    nets = ["outp", "network.cf_p", "outn", "network.cf_n"]
    channel = Channel(channel_y0, [])
    channel.tracks = {net: channel_y0 + 1.2 * (index + 1) for index, net in enumerate(nets)}
    channel.y1 = channel_y1
    for row, sides in enumerate(["pnnp", "nppn"]):
        for column, side in enumerate(sides):
            x = 2.6 + column * CAP_PITCH

            # face both rows of units towards the channel
            if row == 0:
                y = y0 + 0.6
                place(board.cell, cell, x, y)
                plate_edge, top_edge = y + CAP_UNIT + 0.6, y + CAP_UNIT - 0.4
                land = channel_y0 + 1.0
                tab = x + 10.0
            else:
                y = channel_y1 + 3.8 + CAP_UNIT
                place(board.cell, cell, x, y, mirror=True)
                plate_edge, top_edge = y - CAP_UNIT - 0.6, y - CAP_UNIT + 0.4
                land = channel_y1 - 1.0
                tab = x + 30.0
            bottom_net = "outp" if side == "p" else "outn"
            top_net = "network.cf_p" if side == "p" else "network.cf_n"

            # run the bottom plate out on Metal5
            track = channel.tracks[bottom_net]
            board.box("Metal5", tab - 0.5, min(plate_edge, track),
                      tab + 0.5, max(plate_edge, track))
            board.via4(tab, track)
            board.via3(tab, track)
            channel.terminals.append((tab, track, bottom_net))

            # run the top plate out on TopMetal1 to a Metal5 island
            tab += 8.0
            track = channel.tracks[top_net]
            board.box("TopMetal1", tab - 1.0, min(top_edge, land - 1.0),
                      tab + 1.0, max(top_edge, land + 1.0))
            board.box("TopVia1", tab - 0.21, land - 0.21, tab + 0.21, land + 0.21)
            board.box("Metal5", tab - 0.4, min(land, track) - 0.4,
                      tab + 0.4, max(land, track) + 0.4)
            board.via4(tab, track)
            board.via3(tab, track)
            channel.terminals.append((tab, track, top_net))
    return channel


def draw(layout):
    top = layout.create_cell("ea")
    board = Board(layout, top)
    devices = flat_devices()
    rows = placement(devices)
    check_sizes(rows, devices)

    # place the rows, each with its channel above
    channels = []
    y = 3.0
    for row in rows:
        row_top, right = build_row(board, row, devices, y)
        channels.append(Channel(row_top, row.terminals))
        print("placed %s row: %d units, %.1f um wide" % (row.kind, len(row.items), right))
        y = channels[-1].y1 + 2.6

    # place the Cf units above
    cap_channel = cap_array(board, y)
    print("placed Cf: 8 units of %.1f um" % CAP_UNIT)

    # route the tracks and join them with trunks
    blocked = [(x, 0.4, cap_channel.y1 - 7.0, cap_channel.y1 + 1.0)
               for x, _, _ in cap_channel.terminals]
    trunks, spans = assign_trunks(channels + [cap_channel], blocked)
    for channel in channels:
        draw_tracks(board, channel, trunks)
    draw_tracks(board, cap_channel, trunks, stubs=False)
    for net, (y0, y1) in spans.items():
        half = track_width(net) / 2.0
        board.box("Metal4", trunks[net] - half, y0, trunks[net] + half, y1)
    print("routed %d channels, %d trunks" % (len(channels) + 1, len(trunks)))

    # label the ports on their Metal1 pads
    for port in PORTS:
        label(top, port, board.pads[port])
    return top
