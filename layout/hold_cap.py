# Hold capacitor pair

import klayout.db as db

import parts

UNIT = 57.7
GAP = 5.0
STRAP = 2.0
PITCH = UNIT + GAP

# common centroid, bottom row first (P on hp, N on hn)
PATTERN = ["NPPN", "PNNP"]


def draw(layout):
    top = layout.create_cell("hold_cap")

    # place the units
    plates = {"P": [], "N": []}
    for row, names in enumerate(PATTERN):
        for column, node in enumerate(names):
            x, y = column * PITCH, row * PITCH
            bottom, plate = parts.cmim(top, UNIT, UNIT, x, y)
            plates[node].append((row, column, plate))
    width = 3 * PITCH + UNIT
    height = PITCH + UNIT

    # join every bottom plate in one Metal5 sheet
    sheet = parts.rect(top, "Metal5", -0.6, -0.6, width + 0.6, height + 0.6)

    # hp bus above the array, hn bus below
    hp_y = height - 0.5 + 2.0 + STRAP / 2
    hn_y = 0.5 - 2.0 - STRAP / 2
    left = -8.0
    parts.wire(top, "TopMetal1", [(left, hp_y), (width, hp_y)], STRAP)
    parts.wire(top, "TopMetal1", [(left, hn_y), (width, hn_y)], STRAP)

    # straps in the column gaps; the middle gap serves hp, the outer two hn
    def gap_x(column):
        return column * PITCH + UNIT + GAP / 2

    stub = 10.0
    for node, plate_list in plates.items():
        bus_y = hp_y if node == "P" else hn_y
        for row, column, plate in plate_list:
            outer_row = (node == "P" and row == 1) or (node == "N" and row == 0)
            if outer_row:
                cx = plate.center().x
                y_end = plate.top if node == "P" else plate.bottom
                parts.rect(top, "TopMetal1", cx - stub / 2, y_end, cx + stub / 2, bus_y)
                continue
            if node == "P":
                strap_x = gap_x(1)
            else:
                strap_x = gap_x(0) if column == 1 else gap_x(2)
            cy = plate.center().y
            parts.wire(top, "TopMetal1", [(strap_x, cy), (strap_x, bus_y)], STRAP)
            if strap_x < plate.left:
                parts.rect(top, "TopMetal1", strap_x, cy - stub / 2, plate.left, cy + stub / 2)
            else:
                parts.rect(top, "TopMetal1", plate.right, cy - stub / 2, strap_x, cy + stub / 2)

    # bring each hold node down to Metal1 beside the array
    ports = {}
    for name, y in (("hp", hp_y), ("hn", hn_y)):
        stack = parts.via(top, left + 0.82, y, "Metal1", "TopMetal1", 2, 2)
        ports[name] = stack

    # substrate ring around everything
    inner = db.DBox(left - 1.0, hn_y - STRAP / 2 - 2.0, width + 2.0, hp_y + STRAP / 2 + 2.0)
    ring, sides = parts.guard_ring(top, "p", inner, width=1.2)

    # tie the sheet to the ring through Metal5 tabs on both sides
    for side, x_edge in ((sides[2], sheet.left), (sides[3], sheet.right)):
        for y in (height * 0.25, height * 0.75):
            cx = side.center().x
            parts.rect(top, "Metal5", min(cx, x_edge), y - 2.0, max(cx, x_edge), y + 2.0)
            for dy in (-1.2, 0.0, 1.2):
                parts.via(top, cx, y + dy, "Metal1", "Metal5", 2, 2)

    # ports
    parts.label(top, "hp", ports["hp"])
    parts.label(top, "hn", ports["hn"])
    parts.label(top, "vss", sides[0])
    return top
