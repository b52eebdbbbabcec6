# KLayout batch script: a PNG of a layout, drawn with the kit's layer colours.
#   klayout -zz -rd gds=IN.gds -rd png=OUT.png [-rd width=1000] [-rd box=x0,y0,x1,y1] \
#           -r scripts/layout/snapshot.py
import os
import pya

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
lyp = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
w = int(globals().get("width", "1000"))
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds)                                  # noqa: F821 (set by -rd)
view.load_layer_props(lyp)
view.max_hier()
if "box" in globals():
    x0, y0, x1, y1 = [float(v) for v in box.split(",")]  # noqa: F821
    bb = pya.DBox(x0, y0, x1, y1)
else:
    bb = view.active_cellview().cell.dbbox().enlarged(5.0, 5.0)
h = int(w * bb.height() / bb.width())
view.resize(w, h)
view.zoom_box(bb)
view.save_image(png, w, h)                             # noqa: F821
print("snapshot", png, w, h)
