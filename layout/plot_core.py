# ------------------------------------------------------------------------------
#  plot_core.py   PNG of the drawn QVCO core for the documents
# ------------------------------------------------------------------------------

import os

import pya

SOURCE = os.environ.get("CORE_GDS", "build/layout/troq_qvco.gds")
TARGET = os.environ.get("CORE_PNG", "doc/qvco_layout.png")
WIDTH  = 1200
HEIGHT = 640

# layers shown, bottom to top
SHOWN = ["1/0", "5/0", "8/0", "10/0", "30/0", "50/0", "67/0", "36/0", "126/0", "134/0", "31/0"]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(SOURCE, True)
view.max_hier()

layers = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.isfile(layers):
    view.load_layer_props(layers)
for node in view.each_layer():
    source = f"{node.source_layer}/{node.source_datatype}"
    node.visible = source in SHOWN
view.zoom_fit()
view.save_image(TARGET, WIDTH, HEIGHT)
print(f"wrote {TARGET}")
