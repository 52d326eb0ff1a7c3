"""Render the lna_nc layout to a PNG (KLayout LayoutView, kit layer colours).

    klayout -zz -r layout/render_png.py -rd gds=build/layout/lna_nc.gds \
            -rd png=designs/lna_nc/layout.png [-rd size=900]
"""
import os

import pya

g = globals()
gds = g.get("gds") or "build/layout/lna_nc.gds"
png = g.get("png") or "designs/lna_nc/layout.png"
size = int(g.get("size") or 900)

lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
lv.load_layout(gds, True)
lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(lyp):
    lv.load_layer_props(lyp)
lv.max_hier()
lv.zoom_fit()
ly = lv.cellview(0).layout()
bb = lv.cellview(0).cell.dbbox()
w = size
h = max(200, int(round(size * bb.height() / max(bb.width(), 1e-3))))
d = os.path.dirname(png)
if d and not os.path.isdir(d):
    os.makedirs(d)
lv.save_image(png, w, h)
print("render_png: %s (%dx%d px, layout %.1f x %.1f um)" % (png, w, h, bb.width(), bb.height()))
