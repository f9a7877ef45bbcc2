# Hold switch with dummies, precharge and short

import klayout.db as db

import parts

GAP = 1.4
TRACK = 0.4
PITCH = 1.0
RISER = 0.3


def riser(cell, x, y_from, y_to, track_layer="Metal3"):
    """Metal2 from a Metal1 point to a Metal3 track, with both vias."""
    parts.via(cell, x, y_from, "Metal1", "Metal2", 1, 2)
    parts.wire(cell, "Metal2", [(x, y_from), (x, y_to)], RISER)
    parts.via(cell, x, y_to, "Metal2", track_layer, 1, 2)


def mirrored(x, width, side):
    return x if side > 0 else -x - width


def draw(layout):
    top = layout.create_cell("hold_switch")
    verticals = []

    # nmos row, mirrored about x = 0: short, dummies, mains, precharge
    nmos = {}
    xz = -0.565
    nmos["z"] = parts.mos(top, "n", 0.8, 0.45, 1, xz, 0.0)
    for side, tag in ((1, "n"), (-1, "p")):
        x = 0.565 + GAP
        for role, w, ng in (("dummy", 0.4, 1), ("main", 0.8, 1), ("pre", 20.0, 4)):
            width = 0.3 + ng * 0.83
            device = parts.mos(top, "n", w, 0.45, ng, mirrored(x, width, side), 0.0)
            nmos[role + tag] = device
            x += width + GAP

    # nmos nets per strip, outer side first on the left half
    def nmos_nets(tag):
        hold, outer = "h" + tag, "a" + tag
        nets = {}
        main = nmos["main" + tag].strips
        dummy = nmos["dummy" + tag].strips
        pre = nmos["pre" + tag].strips
        inner = 0 if tag == "n" else -1
        nets[id(main[inner])] = hold
        nets[id(main[-1 - inner])] = outer
        for strip in dummy:
            nets[id(strip)] = hold
        for index, strip in enumerate(pre):
            nets[id(strip)] = "vcm" if index % 2 == 0 else hold
        return nets

    strip_nets = []
    for tag in ("p", "n"):
        nets = nmos_nets(tag)
        for role in ("dummy", "main", "pre"):
            for strip in nmos[role + tag].strips:
                strip_nets.append((strip, nets[id(strip)]))
    strip_nets.append((nmos["z"].strips[0], "hp"))
    strip_nets.append((nmos["z"].strips[1], "hn"))

    # substrate ring around the nmos row, clear of the vias on the strips
    inner = db.DBox()
    for device in nmos.values():
        inner = inner + device.box
    y_clear = max(device.active.top for device in nmos.values()) + 1.0
    inner = inner + db.DBox(inner.left, inner.bottom - 0.4, inner.right, y_clear)
    pring, psides = parts.guard_ring(top, "p", inner, width=0.78, gap=0.5)

    # channel tracks between the rings: outer nodes, hold nodes, vcm
    y_a = pring.top + 1.2
    y_h = y_a + PITCH
    y_v = y_h + PITCH
    track_y = {"ap": y_a, "an": y_a, "hp": y_h, "hn": y_h, "vcm": y_v}

    # nmos sources and drains up to the channel
    #
    # Take each strip up to Metal2 right at its end. Magic gives a dummy's
    # shorted terminal the Metal1 area of its node as junction area, so every
    # Metal1 riser on a hold node would add to its extracted leakage.
    for strip, net in strip_nets:
        x, y = strip.center().x, strip.top + 0.25
        riser(top, x, y, track_y[net])
        verticals.append((x, y, track_y[net], net))

    # pmos row in the vcm well, gates on top
    y_p = y_v + 1.2 + 1.0 + 0.5 + 0.62 + 1.2
    # Each pmos sits over its nmos twin, so that the risers of a net share one line.
    pmos = {}
    for tag in ("n", "p"):
        for role, w in (("dummy", 0.8), ("main", 1.6)):
            x = nmos[role + tag].active.left
            pmos[role + tag] = parts.mos(top, "p", w, 0.45, 1, x, y_p, gate="top")
    pstrip_nets = []
    for tag in ("p", "n"):
        hold, outer = "h" + tag, "a" + tag
        inner_index = 0 if tag == "n" else -1
        main = pmos["main" + tag].strips
        pstrip_nets.append((main[inner_index], hold))
        pstrip_nets.append((main[-1 - inner_index], outer))
        for strip in pmos["dummy" + tag].strips:
            pstrip_nets.append((strip, hold))

    # one thick-oxide mark over each half, whose devices stand closer than TGO.e
    for tag in ("p", "n"):
        half = pmos["dummy" + tag].box + pmos["main" + tag].box
        parts.cover(top, "ThickGateOx", half)

    # vcm well ring around the pmos row
    ninner = db.DBox()
    for device in pmos.values():
        ninner = ninner + device.box
    ninner = ninner + db.DBox(ninner.left, y_p - 1.3, ninner.right, ninner.top)
    ninner = ninner.enlarged(db.DVector(0.3, 0.0))
    nring, nsides = parts.guard_ring(top, "n", ninner, width=1.0, gap=0.3)
    parts.cover(top, "NWell", nring, 0.24)
    if nring.bottom - 0.24 < y_v + TRACK:
        raise RuntimeError("vcm well overlaps the channel")

    for strip, net in pstrip_nets:
        x, y = strip.center().x, strip.bottom - 0.25
        riser(top, x, y, track_y[net])
        verticals.append((x, track_y[net], y, net))

    # keep risers of different nets apart where they share height
    for i, (x1, a1, b1, n1) in enumerate(verticals):
        for x2, a2, b2, n2 in verticals[i + 1:]:
            if n1 != n2 and abs(x1 - x2) < RISER + 0.25 and min(b1, b2) > max(a1, a2) - 0.6:
                raise RuntimeError("risers %s and %s collide at x = %.2f" % (n1, n2, x1))

    # vcm well tie: ring to the vcm track at both ends
    for x in (nring.left + 0.5, nring.right - 0.5):
        y_ring = nsides[0].center().y
        parts.via(top, x, y_ring, "Metal1", "Metal3", 2, 2)
        parts.wire(top, "Metal3", [(x, y_ring), (x, y_v)], TRACK)

    # channel tracks: the positive side exits left, the negative side right
    left_end = min(pring.left, nring.left) - 1.0
    right_end = max(pring.right, nring.right) + 1.0
    for net, y in track_y.items():
        if net == "vcm":
            parts.wire(top, "Metal3", [(left_end, y), (right_end, y)], TRACK)
        elif net.endswith("p"):
            parts.wire(top, "Metal3", [(left_end, y), (-0.4, y)], TRACK)
        else:
            parts.wire(top, "Metal3", [(0.4, y), (right_end, y)], TRACK)
    ports = {}
    for net, y in track_y.items():
        x = right_end if (net.endswith("n") or net == "vcm") else left_end
        ports[net] = parts.via(top, x, y, "Metal1", "Metal3", 2, 2)

    # gate tracks below the nmos ring
    bottom_nets = ["samp_h", "dumhb", "pre_h", "pd_h"]
    bottom_y = {net: pring.bottom - 1.2 - i * PITCH for i, net in enumerate(bottom_nets)}
    gate_nets = [("z", "pd_h")]
    for tag in ("p", "n"):
        gate_nets += [("main" + tag, "samp_h"), ("dummy" + tag, "dumhb"), ("pre" + tag, "pre_h")]
    for key, net in gate_nets:
        pin = nmos[key].gate_pin
        x, y = pin.center().x, pin.center().y
        parts.via(top, x, y, "Metal1", "Metal2", 2, 1)
        parts.wire(top, "Metal2", [(x, y), (x, bottom_y[net])], RISER)
        parts.via(top, x, bottom_y[net], "Metal2", "Metal3", 1, 2)

    # gate tracks above the pmos ring
    top_nets = ["samp_hb", "dumh"]
    top_y = {net: nring.top + 1.2 + i * PITCH for i, net in enumerate(top_nets)}
    for tag in ("p", "n"):
        for key, net in (("main" + tag, "samp_hb"), ("dummy" + tag, "dumh")):
            pin = pmos[key].gate_pin
            x, y = pin.center().x, pin.center().y
            parts.via(top, x, y, "Metal1", "Metal2", 2, 1)
            parts.wire(top, "Metal2", [(x, y), (x, top_y[net])], RISER)
            parts.via(top, x, top_y[net], "Metal2", "Metal3", 1, 2)

    # dummy drive: two inverter chains above the gate tracks
    x_spine = left_end - 3.0
    track_left = x_spine - 1.0
    for net, y in list(bottom_y.items()) + list(top_y.items()):
        parts.wire(top, "Metal3", [(track_left, y), (right_end, y)], TRACK)
    y_tap = max(top_y.values()) + 1.6
    y_n = y_tap + 0.78 + 1.0
    y_pi = y_n + 0.6 + 3.0
    inverters = {}
    x = -9.0
    for name, l in (("inv1", 2.0), ("inv2", 0.45), ("inv3", 2.0), ("inv4", 0.45)):
        n = parts.mos(top, "n", 0.6, l, 1, x, y_n, gate="top")
        p = parts.mos(top, "p", 1.2, l, 1, x, y_pi, gate="bottom")
        gate_x = n.gates[0].center().x
        parts.wire(top, "Metal1", [(gate_x, n.gate_pin.top), (gate_x, p.gate_pin.bottom)], 0.26)
        out_x = n.strips[1].center().x
        parts.via(top, out_x, n.strips[1].center().y, "Metal1", "Metal2", 1, 2)
        parts.via(top, out_x, p.strips[1].center().y, "Metal1", "Metal2", 1, 2)
        parts.wire(top, "Metal2", [(out_x, n.strips[1].center().y),
                                   (out_x, p.strips[1].center().y)], RISER)
        inverters[name] = (n, p, gate_x, out_x)
        x = n.active.right + 3.0
    x_last = x

    # inverter supplies: substrate strip below, vdd well above
    inv_left = -9.0 - 1.0
    ptap = parts.tap(top, "p", inv_left, y_tap, x_last - inv_left, 0.78)
    well_bottom = y_pi - 1.25
    wbox = db.DBox(inv_left - 0.3, well_bottom, x_last + 0.3, y_pi + 1.2 + 0.62 + 1.6)
    ntap = parts.nwell(top, wbox, "top")
    for n, p, gate_x, out_x in inverters.values():
        source = n.strips[0]
        parts.rect(top, "Metal1", source.left, ptap.top, source.right, source.bottom)
        source = p.strips[0]
        parts.rect(top, "Metal1", source.left, source.top, source.right, ntap.bottom)

    # chain links in Metal1 between the rows: inv1 drives inv2, inv3 drives inv4
    y_link = y_n + 2.3
    y_input = y_n + 1.75
    y_dumhb = y_n + 2.45
    for first, second in (("inv1", "inv2"), ("inv3", "inv4")):
        _, _, _, out_x = inverters[first]
        _, _, gate_x, _ = inverters[second]
        parts.via(top, out_x, y_link, "Metal1", "Metal2", 2, 1)
        parts.wire(top, "Metal1", [(out_x, y_link), (gate_x, y_link)], 0.26)

    # samp_hb into inv1 and dumh out of inv4, straight down to the top tracks
    _, _, gate_x, _ = inverters["inv1"]
    parts.via(top, gate_x, y_input, "Metal1", "Metal4", 2, 2)
    parts.wire(top, "Metal4", [(gate_x, y_input), (gate_x, top_y["samp_hb"])], RISER)
    parts.via(top, gate_x, top_y["samp_hb"], "Metal3", "Metal4", 1, 2)
    _, _, _, out_x = inverters["inv4"]
    parts.via(top, out_x, y_input, "Metal2", "Metal4", 2, 2)
    parts.wire(top, "Metal4", [(out_x, y_input), (out_x, top_y["dumh"])], RISER)
    parts.via(top, out_x, top_y["dumh"], "Metal3", "Metal4", 1, 2)

    # dumhb out of inv2 and samp_h into inv3, down the left side to the bottom tracks
    _, _, _, out_x = inverters["inv2"]
    x_dumhb = x_spine + 1.0
    parts.via(top, out_x, y_dumhb, "Metal2", "Metal4", 2, 2)
    parts.wire(top, "Metal4", [(out_x, y_dumhb), (x_dumhb, y_dumhb),
                               (x_dumhb, bottom_y["dumhb"])], RISER)
    parts.via(top, x_dumhb, bottom_y["dumhb"], "Metal3", "Metal4", 1, 2)
    _, _, gate_x, _ = inverters["inv3"]
    y_over = wbox.top + 1.0
    parts.via(top, gate_x, y_input, "Metal1", "Metal4", 2, 2)
    parts.wire(top, "Metal4", [(gate_x, y_input), (gate_x, y_over), (x_spine, y_over),
                               (x_spine, bottom_y["samp_h"])], RISER)
    parts.via(top, x_spine, bottom_y["samp_h"], "Metal3", "Metal4", 1, 2)

    # inverter substrate strip to the nmos ring on the right
    x_tie = right_end + 2.0
    parts.rect(top, "Metal1", ptap.right - 0.5, ptap.bottom, x_tie + 0.5, ptap.top)
    parts.via(top, x_tie, ptap.center().y, "Metal1", "Metal4", 2, 2)
    y_ring = psides[1].center().y
    parts.rect(top, "Metal1", psides[3].left, psides[1].bottom, x_tie + 0.5, psides[1].top)
    parts.via(top, x_tie, y_ring, "Metal1", "Metal4", 2, 2)
    parts.wire(top, "Metal4", [(x_tie, y_ring), (x_tie, ptap.center().y)], RISER)

    # ports
    for net in ("hp", "ap", "hn", "an", "vcm"):
        parts.label(top, net, ports[net])
    for net in ("samp_h", "pre_h", "pd_h"):
        parts.label(top, net, parts.via(top, right_end, bottom_y[net], "Metal1", "Metal3", 2, 2))
    parts.label(top, "samp_hb", parts.via(top, right_end, top_y["samp_hb"], "Metal1", "Metal3", 2, 2))
    parts.label(top, "vss", psides[0])
    parts.label(top, "vdd", ntap)
    y_spare = min(bottom_y.values()) - 1.5
    parts.label(top, "pre_hb", db.DBox(right_end - 0.4, y_spare - 0.2, right_end + 0.4, y_spare + 0.2))
    parts.label(top, "pd_hb", db.DBox(right_end - 2.4, y_spare - 0.2, right_end - 1.6, y_spare + 0.2))
    return top
