# Layout picture from a built GDS, with the kit's layer colours
# klayout -zz -r layout/png.py -rd gds=build/layout/CELL.gds -rd png=doc/CELL_layout.png
import os

import pya

size = int(globals().get("size", "900"))
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, size, size)
if not os.path.getsize(png):
    raise SystemExit(f"no image written to {png}")
