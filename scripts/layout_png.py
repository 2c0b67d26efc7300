# Picture of a GDS with the PDK's layer colours, run as
# klayout -zz -r scripts/layout_png.py -rd gds=FILE -rd png=FILE [-rd width=PIXELS]
import os

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("layout_png: give -rd gds=FILE -rd png=FILE")
width = int(globals().get("width", 900))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# outlines and implant layers only clutter a small picture
hidden = {"areaid", "nsdm", "psdm", "hvtp", "lvtn", "npc", "rpm", "urpm", "hvi", "cfom", "prBndry", "pwell"}
for layer in view.each_layer():
    if any(name in layer.source or name in layer.name for name in hidden):
        layer.visible = False

box = view.active_cellview().layout().top_cell().dbbox()
height = max(1, round(width * box.height() / max(box.width(), 1e-9)))
view.save_image(png, width, height)
print(f"layout_png: {png} ({width} x {height})")
