# Picture of a drawn cell for the docs.
# klayout -zz -r layout/render.py -rd cell=shaper [-rd out=doc/layout_shaper.png -rd width=1600 -rd window=x1,y1,x2,y2]

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
CELL = globals().get("cell", "shaper")
OUT = globals().get("out", f"doc/layout_{CELL}.png")
WIDTH = int(globals().get("width", 1600))

view = pya.LayoutView()
view.load_layout(str(ROOT / "build" / "layout" / f"{CELL}.gds"), True)
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
view.load_layer_props(str(KIT / "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
for layer in view.each_layer():
    if layer.source_layer in (51, 52, 63):  # the PCells' own texts
        layer.visible = False
if globals().get("window"):
    view.zoom_box(pya.DBox(*map(float, window.split(","))))
else:
    view.zoom_fit()
box = view.box() if globals().get("window") else view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
view.save_image(str(ROOT / OUT), WIDTH, max(200, int(WIDTH * box.height() / box.width())))
print(f"{OUT}: {WIDTH} px wide")
