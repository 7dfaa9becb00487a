# Picture of a drawn cell, run as klayout -zz -r picture.py -rd gds=CELL.gds -rd png=CELL.png
import os

import pya

layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 800, 800)
print(f"picture: wrote {png}")
