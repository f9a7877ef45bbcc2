# Offset-sampling transconductor

import os

import klayout.db as db

import parts

NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "ost.spice")

# Rows from the bottom up. NAME/K is one of K equal parts of a device,
# D:NAME/K a dummy of that size with every terminal on the row's supply.
ROWS = [
    ("n", "D:XMTP/2 XMTP/2 XMTN/2 XMTN/2 XMTP/2 D:XMTP/2"),
    ("n", "XMRP XMNR XMCS XMCTA XMCTB XMD2 XMRN"),
    ("n", "D:XMIP/4 XMIP/4 XMIN/4 XMIN/4 XMIP/4 XMIN/4 XMIP/4 XMIP/4 XMIN/4 D:XMIP/4 "
          "XMCAP XMCAR XMCBR XMCBP XMSOP XMSON XMDOP XMDON XMPKP XMPKN"),
    ("p", "D:XMLP/2 XMLP/2 XMLN/2 XMLN/2 XMLP/2 D:XMLP/2 XMPR"),
    ("p", "XMIB XMCD XMKP XMKN XMD1 XMD1M XMCG XMCX XMPKPP XMPKNP"),
]

# degeneration string, left to right, and the output capacitors
STRING = ["XRDP1", "XRDP2", "XRDN2", "XRDN1"]
CAPS = ["XCOP", "XCON"]
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ib", "en_h", "en_hb",
         "ncm", "cmfb_in"]

GAP = 1.4
PITCH = 1.0
TRACK = 0.4
RISER = 0.3
SEGMENTS = 4


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def read_netlist():
    """Devices of the ost subcircuit: name -> (nets, model, params)."""
    devices = {}
    inside = False
    with open(NETLIST) as handle:
        for line in handle:
            line = line.split(";")[0].strip()
            if line.lower().startswith(".subckt ost "):
                inside = True
                continue
            if line.lower().startswith(".ends"):
                inside = False
            if not inside or not line or line.startswith("*"):
                continue
            words = line.split()
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            devices[words[0].upper()] = (plain[:-1], plain[-1], params)
    return devices


class Tracks:
    """Bands of Metal3 tracks, joined per net by Metal4 columns at the left."""

    def __init__(self, cell, nets):
        self.cell = cell
        self.column = {net: -2.0 - i * PITCH for i, net in enumerate(nets)}
        self.reach = {}
        self.ends = {}

    def band(self, nets, y_first, step):
        return {net: y_first + i * step for i, net in enumerate(nets)}

    def land(self, net, x, y_track):
        parts.via(self.cell, x, y_track, "Metal2", "Metal3", 1, 2)
        low, high = self.ends.get((net, y_track), (x, x))
        self.ends[(net, y_track)] = (min(low, x), max(high, x))

    def finish(self):
        # draw each track from its net's column to its farthest pin
        for (net, y), (low, high) in self.ends.items():
            x_col = self.column[net]
            parts.wire(self.cell, "Metal3", [(x_col, y), (high, y)], TRACK)
            parts.via(self.cell, x_col, y, "Metal3", "Metal4", 1, 2)
            bottom, top = self.reach.get(net, (y, y))
            self.reach[net] = (min(bottom, y), max(top, y))

    def tie(self, net, box):
        """Join a Metal1 shape at the left of the rows to its net's column."""
        x_col = self.column[net]
        y = box.center().y
        parts.rect(self.cell, "Metal1", x_col - 0.35, box.bottom, box.left + 0.5, box.top)
        parts.via(self.cell, x_col, y, "Metal1", "Metal4", 2, 2)
        bottom, top = self.reach.get(net, (y, y))
        self.reach[net] = (min(bottom, y), max(top, y))

    def columns(self, y_ports):
        for net, (bottom, top) in self.reach.items():
            if net in PORTS:
                bottom = y_ports
            parts.wire(self.cell, "Metal4", [(self.column[net], bottom),
                                              (self.column[net], top)], TRACK)
        for net in PORTS:
            stack = parts.via(self.cell, self.column[net], y_ports, "Metal1", "Metal4", 2, 2)
            parts.label(self.cell, net, stack)


def units(devices, text):
    """Expand a row's text into placed units: (name, w, l, ng, strip nets, gate)."""
    found = []
    for word in text.split():
        dummy = word.startswith("D:")
        name, _, count = word[2 if dummy else 0:].partition("/")
        count = int(count or 1)
        nets, model, params = devices[name]
        drain, gate, source, body = nets
        w = value(params["w"]) * 1e6 / count
        l = value(params["l"]) * 1e6
        ng = max(1, int(params.get("ng", "1")) // count)
        if dummy:
            strips = [body] * (ng + 1)
            gate = body
            name = "dummy"
        else:
            strips = [source if i % 2 == 0 else drain for i in range(ng + 1)]
        found.append((name, w, l, ng, strips, gate))
    return found


def draw_row(cell, tracks, kind, items, y, supply):
    """One row of transistors on a common Activ bottom edge at y."""
    x = 0.0
    placed = []
    for name, w, l, ng, strips, gate in items:
        device = parts.mos(cell, kind, w, l, ng, x, y, gate="bottom")
        placed.append((name, device, strips, gate))
        x = device.active.right + GAP
    right = x - GAP

    outline = db.DBox()
    for _, device, _, _ in placed:
        outline = outline + device.box
    parts.cover(cell, "ThickGateOx", outline)

    # substrate or well tap above the row
    y_tap = outline.top + 0.6
    y_gates = outline.bottom - 1.0
    if kind == "n":
        tap = parts.tap(cell, "p", 0.0, y_tap, right, 0.78)
    else:
        # a second strip under the row keeps tall devices within 20 um of a tie (LU.a)
        y_low = outline.bottom - 0.6 - 1.0
        well = db.DBox(outline.left, y_low - 0.24, outline.right, y_tap + 1.0 + 0.24)
        tap = parts.nwell(cell, well, "top")
        low_tap = parts.tap(cell, "n", well.left + 0.24, y_low, well.width() - 0.48, 1.0)
        tracks.tie(supply, low_tap)
        y_gates = y_low - 1.2
    tracks.tie(supply, tap)

    # bands: sources and drains above, gates below
    sd_nets, gate_nets = [], []
    for _, _, strips, gate in placed:
        for net in strips:
            if net != supply and net not in sd_nets:
                sd_nets.append(net)
        if gate not in gate_nets:
            gate_nets.append(gate)
    sd_y = tracks.band(sd_nets, tap.top + 1.2, PITCH)
    gate_y = tracks.band(gate_nets, y_gates, -PITCH)

    for name, device, strips, gate in placed:
        for strip, net in zip(device.strips, strips):
            x_strip = strip.center().x
            if net == supply:
                parts.rect(cell, "Metal1", strip.left, strip.top, strip.right, tap.bottom + 0.1)
                continue
            y_via = strip.top + 0.25
            parts.via(cell, x_strip, y_via, "Metal1", "Metal2", 1, 2)
            parts.wire(cell, "Metal2", [(x_strip, y_via), (x_strip, sd_y[net])], RISER)
            tracks.land(net, x_strip, sd_y[net])
        pin = device.gate_pin
        x_gate, y_gate = pin.center().x, pin.center().y
        parts.via(cell, x_gate, y_gate, "Metal1", "Metal2", 2, 1)
        parts.wire(cell, "Metal2", [(x_gate, y_gate), (x_gate, gate_y[gate])], RISER)
        tracks.land(gate, x_gate, gate_y[gate])

    lowest = min(gate_y.values()) if gate_y else outline.bottom
    highest = max(sd_y.values()) if sd_y else tap.top
    return lowest, highest, right


def draw_passives(cell, tracks, devices, y):
    """Degeneration string and output capacitors above the rows."""
    heads = []
    x = 0.0
    for name in STRING:
        (plus, minus, _), _, params = devices[name]
        w = value(params["w"]) * 1e6
        l = value(params["l"]) * 1e6 / SEGMENTS
        _, found = parts.rppd(cell, w, l, x, y, segments=SEGMENTS)
        ends = sorted((h for h in found if h.width() < 1.0 and h.top < y),
                      key=lambda h: h.left)
        heads.append((ends[0], ends[-1], plus, minus))
        x = ends[-1].right + 3.0
    right = x

    # join neighbours in Metal1 and send the two outer heads down
    for (_, right_head, plus, minus), following in zip(heads, heads[1:]):
        if not {plus, minus} & {following[2], following[3]}:
            raise RuntimeError("%s and its neighbour share no net" % plus)
        parts.rect(cell, "Metal1", right_head.left, right_head.bottom,
                   following[0].right, right_head.top)
    first, last = heads[0], heads[-1]
    outer = [(first[0], ({first[2], first[3]} - {heads[1][2], heads[1][3]}).pop()),
             (last[1], ({last[2], last[3]} - {heads[-2][2], heads[-2][3]}).pop())]
    band_nets = [net for _, net in outer]

    # output capacitors to the right of the string
    x_cap = right + 4.0
    cap_pins = []
    for name in CAPS:
        (top_net, bottom_net), _, params = devices[name]
        w = value(params["w"]) * 1e6
        l = value(params["l"]) * 1e6
        y_mim = y + 4.0
        plate_bottom, plate_top = parts.cmim(cell, w, l, x_cap, y_mim)
        # top plate down to Metal2 below the bottom plate
        x_top = plate_top.center().x + 3.0
        y_stack = plate_bottom.bottom - 2.0
        parts.rect(cell, "TopMetal1", x_top - 1.0, y_stack - 0.82, x_top + 1.0, plate_top.bottom + 1.0)
        parts.via(cell, x_top, y_stack, "Metal2", "TopMetal1", 2, 2)
        cap_pins.append((x_top, y_stack, top_net))
        # bottom plate down the same way, at the left
        x_bottom = plate_bottom.left + 2.0
        parts.rect(cell, "Metal5", x_bottom - 0.6, y_stack - 0.6, x_bottom + 0.6, plate_bottom.bottom + 0.5)
        parts.via(cell, x_bottom, y_stack, "Metal2", "Metal5", 2, 2)
        cap_pins.append((x_bottom, y_stack, bottom_net))
        band_nets += [n for n in (top_net, bottom_net) if n not in band_nets]
        x_cap = plate_bottom.right + 5.0

    # substrate strip under the string for the resistor bodies
    y_tap = y - 2.0
    tap = parts.tap(cell, "p", 0.0, y_tap, right - 3.0, 0.78)
    tracks.tie("vss", tap)

    band_y = tracks.band(band_nets, y_tap - 1.5, -PITCH)
    for head, net in outer:
        xh, yh = head.center().x, head.center().y
        parts.via(cell, xh, yh, "Metal1", "Metal2", 2, 1)
        parts.wire(cell, "Metal2", [(xh, yh), (xh, band_y[net])], RISER)
        tracks.land(net, xh, band_y[net])
    for xp, yp, net in cap_pins:
        parts.wire(cell, "Metal2", [(xp, yp), (xp, band_y[net])], RISER)
        tracks.land(net, xp, band_y[net])
    return min(band_y.values())


def draw(layout):
    top = layout.create_cell("ost")
    devices = read_netlist()

    # every device must have a place
    placed = set(STRING) | set(CAPS)
    for _, text in ROWS:
        for word in text.split():
            placed.add(word.split(":")[-1].split("/")[0])
    missing = sorted(set(devices) - placed)
    if missing:
        raise RuntimeError("devices without a place: %s" % " ".join(missing))

    # one column per net
    nets = list(PORTS)
    for net_list, _, _ in devices.values():
        for net in net_list:
            if net not in nets:
                nets.append(net)
    tracks = Tracks(top, nets)

    rows = [(kind, units(devices, text)) for kind, text in ROWS]
    y = 0.0
    lowest = None
    for kind, items in rows:
        supply = "vss" if kind == "n" else "vdd"
        gates = {gate for *_, gate in items}
        y += len(gates) * PITCH + (2.0 if kind == "p" else 0.0)
        low, high, _ = draw_row(top, tracks, kind, items, y, supply)
        lowest = low if lowest is None else min(lowest, low)
        y = high + 2.5 + (1.2 if kind == "n" else 0.0)

    # passives above the rows, with their own band below them
    y_string = y + 6.0 + 5 * PITCH
    draw_passives(top, tracks, devices, y_string)

    tracks.finish()
    tracks.columns(lowest - 2.0)
    return top
