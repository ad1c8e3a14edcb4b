# Generates the layout pictures in doc/ from the GDS files that make layout writes. Several GDS files
# are placed side by side, left to right, on one picture.
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0

if len(sys.argv) < 3:
    sys.exit("usage: plot.py BLOCK.gds [BLOCK.gds ...] PICTURE.png")
sources, png = sys.argv[1:-1], sys.argv[-1]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# ROW OF BLOCKS
row = db.Layout()
row.dbu = 0.001
top = row.create_cell("blocks")
x = 0.0
for path in sources:
    block = db.Layout()
    block.read(path)
    source = block.top_cell()
    target = row.create_cell(source.name)
    target.copy_tree(source)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM

# PICTURE
with tempfile.TemporaryDirectory() as folder:
    merged = os.path.join(folder, "blocks.gds")
    row.write(merged)
    view = lay.LayoutView()
    view.load_layout(merged)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    width, height = (1000, 800) if len(sources) == 1 else (1200, 500)
    view.save_image(png, width, height)
