# Cell drawing entry point

import importlib
import os
import sys

import klayout.db as db

here = os.path.dirname(os.path.abspath(__file__))
if here not in sys.path:
    sys.path.insert(0, here)

# read the cell name and output from klayout -rd
name = globals().get("cell")
out = globals().get("out")
if not name or not out:
    raise SystemExit("usage: klayout -zz -r layout/draw.py -rd cell=NAME -rd out=FILE.gds")

layout = db.Layout()
layout.dbu = 0.001
technology = db.Technology.technology_by_name("sg13g2")
if technology is not None:
    layout.technology_name = "sg13g2"

print("drawing %s" % name)
module = importlib.import_module(name)
top = module.draw(layout)
if top.name != name:
    raise SystemExit("top cell is %s, expected %s" % (top.name, name))

# drop cells that nothing places, such as PCell variants tried and unused
for index in list(layout.each_top_cell()):
    if index != top.cell_index():
        layout.delete_cell_rec(index)

folder = os.path.dirname(out)
if folder:
    os.makedirs(folder, exist_ok=True)
options = db.SaveLayoutOptions()
options.format = "GDS2"
options.write_context_info = False
layout.write(out, options)
box = top.dbbox()
print("wrote %s: %.2f x %.2f um" % (out, box.width(), box.height()))
