# ---------------------------------------------------------------
# ldo_core_png.py  picture of the drawn core for the documentation
# ---------------------------------------------------------------
# Reads build/gds/ldo_core.gds and writes doc/figures/ldo_core.png with
# the kit's layer colours. Run by `make layout-png`:
#   klayout -zz -r layout/ldo_core_png.py
import os
import pya

lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout("build/gds/ldo_core.gds", True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image("doc/figures/ldo_core.png", 540, 1000)
