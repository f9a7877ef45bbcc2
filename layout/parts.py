# Layout primitives on SG13G2

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.label": (8, 25),
    "Metal2": (10, 0),
    "Metal2.label": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# gate contact row below the fingers (um, from the bottom of Activ)
GATE_POLY = (-0.57, -0.14)
GATE_CONT = (-0.50, -0.34)
GATE_METAL = (-0.55, -0.29)


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def cover(cell, name, box, margin=0.0):
    return rect(cell, name, box.left - margin, box.bottom - margin,
                box.right + margin, box.top + margin)


def wire(cell, name, points, width):
    """Orthogonal path through points, drawn as boxes with square ends."""
    half = width / 2.0
    boxes = []
    for (x1, y1), (x2, y2) in zip(points[:-1], points[1:]):
        if abs(x1 - x2) > 1e-6 and abs(y1 - y2) > 1e-6:
            raise ValueError("wire segments must be horizontal or vertical")
        boxes.append(rect(cell, name, min(x1, x2) - half, min(y1, y2) - half,
                          max(x1, x2) + half, max(y1, y2) + half))
    return boxes


_pcells = {}


def pcell(layout, name, **params):
    # Create each variant once and in sequence; the kit's PCells are not reentrant.
    key = (id(layout), name, tuple(sorted((k, str(v)) for k, v in params.items())))
    if key not in _pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError("PCell %s %s not created" % (name, params))
        _pcells[key] = cell
    return _pcells[key]


def place(cell, child, x, y, rotation=0, mirror=False):
    trans = db.DCplxTrans(1.0, rotation, mirror, db.DVector(x, y))
    return cell.insert(db.DCellInstArray(child.cell_index(), trans))


def placed_box(instance):
    return instance.dbbox()


def via(cell, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1):
    """Via stack centred on (x, y); returns its outline.

    One row of one column leaves pads under the minimum metal areas (M1.d,
    M2.d): use two rows or columns where nothing else widens them.
    """
    child = pcell(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                  vn_columns=columns, vn_rows=rows,
                  vt1_columns=max(1, columns // 2), vt1_rows=max(1, rows // 2),
                  vt2_columns=max(1, columns // 2), vt2_rows=max(1, rows // 2))
    instance = place(cell, child, x, y)
    return instance.dbbox()


def label(cell, name, box, text_layer="Metal1.label", metal="Metal1"):
    """Port: a drawn metal shape with its text at the centre."""
    shape = cover(cell, metal, box)
    centre = shape.center()
    text = db.DText(name, db.DTrans(centre.x, centre.y))
    text.size = 0.2
    cell.shapes(layer(cell.layout(), text_layer)).insert(text)
    return shape


class Mos:
    """A placed nmosHV or pmosHV with its drawn gate contact."""

    def __init__(self, instance, strips, gates, gate_pin, active, kind, marks=None):
        self.instance = instance
        self.marks = marks
        self.strips = strips
        self.gates = gates
        self.gate_pin = gate_pin
        self.active = active
        self.kind = kind

    @property
    def box(self):
        outline = self.instance.dbbox()
        if self.gate_pin is not None:
            outline = outline + self.gate_pin
        if self.marks is not None:
            outline = outline + self.marks
        return outline

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


def _shapes(cell, name):
    layout = cell.layout()
    found = []
    for shape in cell.shapes(layer(layout, name)).each():
        if shape.is_box() or shape.is_polygon():
            found.append(shape.dbbox())
    return found


def mos(cell, kind, w, l, ng=1, x=0.0, y=0.0, gate="bottom", mirror=False):
    """Place an HV transistor with Activ's lower left corner at (x, y).

    w and l are in um, w the total width as in the netlist. gate is "bottom",
    "top" or None: the side on which the fingers are joined in poly and
    contacted to a Metal1 bar. mirror flips the device about its x axis.
    """
    name = {"n": "nmosHV", "p": "pmosHV"}[kind]
    child = pcell(cell.layout(), name, w="%gu" % w, l="%gu" % l, ng=ng)
    finger = w / ng
    trans = db.DCplxTrans(1.0, 0, False, db.DVector(x, y))
    instance = cell.insert(db.DCellInstArray(child.cell_index(), trans))

    strips = sorted((b.moved(x, y) for b in _shapes(child, "Metal1")),
                    key=lambda b: b.left)
    gates = sorted((b.moved(x, y) for b in _shapes(child, "GatPoly")),
                   key=lambda b: b.left)
    actives = [b.moved(x, y) for b in _shapes(child, "Activ")]
    active = actives[0]
    for box in actives[1:]:
        active = active + box

    gate_pin = None
    marks = None
    if gate:
        if gate == "bottom":
            poly = (y + GATE_POLY[0], y + GATE_POLY[1])
            cont = (y + GATE_CONT[0], y + GATE_CONT[1])
            metal = (y + GATE_METAL[0], y + GATE_METAL[1])
        else:
            poly = (y + finger - GATE_POLY[1], y + finger - GATE_POLY[0])
            cont = (y + finger - GATE_CONT[1], y + finger - GATE_CONT[0])
            metal = (y + finger - GATE_METAL[1], y + finger - GATE_METAL[0])
        left, right = gates[0].left, gates[-1].right
        rect(cell, "GatPoly", left, poly[0], right, poly[1])
        for g in gates:
            centre = g.center().x
            count = max(1, int((g.width() - 0.14 + 0.18) // 0.34))
            pitch = 0.34
            start = centre - (count - 1) * pitch / 2.0
            for i in range(count):
                cx = start + i * pitch
                rect(cell, "Cont", cx - 0.08, cont[0], cx + 0.08, cont[1])
        metal_left = gates[0].center().x - 0.13
        metal_right = gates[-1].center().x + 0.13
        if len(gates) == 1 or gates[0].width() > 0.6:
            metal_left = min(metal_left, gates[0].left + 0.02)
            metal_right = max(metal_right, gates[-1].right - 0.02)
        gate_pin = rect(cell, "Metal1", metal_left, metal[0], metal_right, metal[1])
        # keep the contact row inside the thick-oxide and implant marks
        outline = db.DBox(left, poly[0], right, poly[1])
        # match the PCell's own thick-oxide margin, so that marks of devices
        # side by side merge instead of leaving notches (TGO.e)
        margin = 0.62 if kind == "p" else 0.27
        marks = cover(cell, "ThickGateOx", outline, margin)
        if kind == "p":
            cover(cell, "pSD", outline, 0.18)
            marks = cover(cell, "NWell", outline, 0.62)
    return Mos(instance, strips, gates, gate_pin, active, kind, marks)


def tap(cell, kind, x, y, w, l):
    """ptap1 or ntap1 with lower left corner at (x, y), w along x, l along y.

    Returns the Metal1 box over the tap's contacts.
    """
    name = {"p": "ptap1", "n": "ntap1"}[kind]
    child = pcell(cell.layout(), name, w="%gu" % w, l="%gu" % l)
    place(cell, child, x, y)
    return rect(cell, "Metal1", x + 0.05, y + 0.05, x + w - 0.05, y + l - 0.05)


def guard_ring(cell, kind, inner, width=0.78, gap=0.0):
    """Ring of taps around the box inner, with a Metal1 ring over it.

    An n ring (ntap1) must be at least 1 um wide. Returns (outer box,
    list of the four Metal1 sides: bottom, top, left, right).
    """
    x1, y1 = inner.left - gap - width, inner.bottom - gap - width
    x2, y2 = inner.right + gap + width, inner.top + gap + width
    tap(cell, kind, x1, y1, x2 - x1, width)
    tap(cell, kind, x1, y2 - width, x2 - x1, width)
    tap(cell, kind, x1, y1 + width, width, y2 - y1 - 2 * width)
    tap(cell, kind, x2 - width, y1 + width, width, y2 - y1 - 2 * width)
    sides = [
        rect(cell, "Metal1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y1 + width - 0.05),
        rect(cell, "Metal1", x1 + 0.05, y2 - width + 0.05, x2 - 0.05, y2 - 0.05),
        rect(cell, "Metal1", x1 + 0.05, y1 + 0.05, x1 + width - 0.05, y2 - 0.05),
        rect(cell, "Metal1", x2 - width + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05),
    ]
    return db.DBox(x1, y1, x2, y2), sides


def rppd(cell, w, l, x, y, segments=1, spacing=2.0, connection="Serial"):
    """rppd with the lower left corner of its body at (x, y).

    Returns the instance and the Metal1 heads, sorted by position.
    """
    params = {"w": "%gu" % w, "l": "%gu" % l, "b": 0}
    if segments > 1:
        params.update(NumberOfSegments=segments, SegmentConnection=connection,
                      SegmentSpacing="%gu" % spacing)
    child = pcell(cell.layout(), "rppd", **params)
    instance = place(cell, child, x, y)
    heads = sorted((b.moved(x, y) for b in _shapes(child, "Metal1")),
                   key=lambda b: (b.bottom, b.left))
    return instance, heads


def cmim(cell, w, l, x, y):
    """cap_cmim with its MIM lower left corner at (x, y).

    Returns (bottom plate on Metal5, top plate on TopMetal1).
    """
    child = pcell(cell.layout(), "cmim", w="%gu" % w, l="%gu" % l)
    place(cell, child, x, y)
    bottom = _shapes(child, "Metal5")[0].moved(x, y)
    top = _shapes(child, "TopMetal1")[0].moved(x, y)
    return bottom, top


def nwell(cell, box, side="bottom"):
    """NWell over box, tied by an ntap1 strip along one whole side.

    The strip spans the side so that the buried layer that the DRC deck
    derives from a wide NWell merges with the tap's own nBuLay without
    notches (NBL.a). Returns the tap's Metal1 box.
    """
    rect(cell, "NWell", box.left, box.bottom, box.right, box.top)
    inset = 0.24
    if side in ("bottom", "top"):
        y = box.bottom + inset if side == "bottom" else box.top - inset - 1.0
        return tap(cell, "n", box.left + inset, y, box.width() - 2 * inset, 1.0)
    x = box.left + inset if side == "left" else box.right - inset - 1.0
    return tap(cell, "n", x, box.bottom + inset, 1.0, box.height() - 2 * inset)
