# Layout picture for the documents
import os

import pya

gds, png = os.environ["LAYOUT_GDS"], os.environ["LAYOUT_PNG"]
size = int(os.environ.get("LAYOUT_PIXELS", "900"))

# show every layer in the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, size, size)
print(f"wrote {png}")
