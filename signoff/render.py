# signoff/render.py -- PNG of a GDS cell with the kit's KLayout layer colours (used for reports/).
#   klayout -zz -r signoff/render.py -rd gds=FILE -rd png=FILE ?-rd cell=TOP? ?-rd width=1200? ?-rd lyp=FILE?
#     ?-rd box=X1,Y1,X2,Y2?  (a region of the cell, um; default the whole cell)
import pya, os
gds = gds; png = png
cell = globals().get("cell", "")
width = int(globals().get("width", "1200"))
lyp = globals().get("lyp", os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "false")
idx = lv.load_layout(gds, 0)
if os.path.exists(lyp):
    lv.load_layer_props(lyp)
cv = lv.cellview(idx)
if cell:
    cv.cell = cv.layout().cell(cell)
lv.max_hier()
box = globals().get("box", "")
if box:
    x1, y1, x2, y2 = [float(v) for v in box.split(",")]
    bb = pya.DBox(x1, y1, x2, y2)
    lv.zoom_box(bb)
    h = max(200, int(width * bb.height() / max(1e-3, bb.width())))
else:
    lv.zoom_fit()
    bb = cv.cell.bbox()
    h = max(200, int(width * bb.height() / max(1, bb.width())))
lv.save_image(png, width, h)
print("render: %s -> %s (%d x %d px)" % (gds, png, width, h))
