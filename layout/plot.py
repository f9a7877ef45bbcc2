# Core layout picture

import os

import klayout.db as db
import klayout.lay as lay

cells = ["ea", "ost", "hold_switch", "hold_cap"]
folder = globals().get("gds", "build/gds")
out = globals().get("out", "doc/plots/core_layout.png")

# place the drawn cells in one row, 20 um apart
layout = db.Layout()
layout.dbu = 0.001
core = layout.create_cell("core")
x = 0.0
for name in cells:
    source = db.Layout()
    source.read(os.path.join(folder, name + ".gds"))
    top = source.top_cell()
    target = layout.create_cell(name)
    target.copy_tree(top)
    box = target.dbbox()
    core.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    print("placed %s at x = %.1f um (%.1f x %.1f um)" % (name, x, box.width(), box.height()))
    x += box.width() + 20.0

# draw with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(layout, False)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
else:
    view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image(out, 1200, 480)
print("wrote %s" % out)
