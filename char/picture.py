import os
import sys

import pya

PIXELS_PER_UM = 250
MARGIN = 0.1                    # of the cell's larger side, round the drawing


def fail(message):
    print(f"picture: {message}", file=sys.stderr)
    sys.exit(1)


# gds, cell, layers and output come from klayout's -rd options
for path in (gds, layers):
    if not os.path.isfile(path):
        fail(f"{path}: no such file")

layout = pya.Layout()
layout.read(gds)
tops = [top.name for top in layout.top_cells()]
if tops != [cell]:
    fail(f"{gds}: top cells {' '.join(tops) or 'none'}, expected {cell}")
box = layout.top_cell().dbbox()
if box.empty() or box.width() <= 0 or box.height() <= 0:
    fail(f"{gds}: {cell} is empty")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
if not any(True for _ in view.each_layer()):
    fail(f"{layers}: no layer properties")
view.max_hier()

# The image keeps the cell's aspect, with a margin on every side
border = MARGIN * max(box.width(), box.height())
framed = box.enlarged(border, border)
view.zoom_box(framed)
width = round(framed.width() * PIXELS_PER_UM)
height = round(framed.height() * PIXELS_PER_UM)
view.save_image(output, width, height)
if not os.path.isfile(output) or os.path.getsize(output) == 0:
    fail(f"{output}: not written")
print(f"picture: wrote {output}, {width} by {height} pixels")
