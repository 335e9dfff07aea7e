import os
import pya

CELLS = os.environ.get("CELLS", "band_switch bias_dac").split()
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

for name in CELLS:
    view = pya.LayoutView()
    view.load_layout("build/layout/%s.gds" % name)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(0.06 * box.width(), 0.06 * box.height()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image("doc/layout_%s.png" % name, 900, 700)
