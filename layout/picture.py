# ------------------------------------------------------------------------------
# picture.py  --  PNG of the kimpad core layout
# ------------------------------------------------------------------------------

# Run as: klayout -zz -r layout/picture.py -rd gds=FILE -rd png=FILE

import os

import pya

WIDTH_PX = 900
HEIGHT_PX = 900

# ---------------------------------------------------------------- view
view = pya.LayoutView()
view.load_layout(gds, False)
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# ---------------------------------------------------------------- write
view.save_image_with_options(png, WIDTH_PX, HEIGHT_PX, 0, 0, 0, pya.DBox(), False)
print(f"picture: {png}")
