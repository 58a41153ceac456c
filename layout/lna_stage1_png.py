"""Draw build/layout/lna_stage1.gds into layout/lna_stage1.png (KLayout in batch, the kit's layer colours).

Usage: $PYTHON_EXE layout/lna_stage1_png.py [GDS] [PNG]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_stage1.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "layout/lna_stage1.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
# Hide the marker and text layers so that the devices and wires read clearly.
hide = {(51, 0), (63, 0), (111, 0), (189, 4), (52, 0), (128, 0), (14, 0)}
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    layer = (node.source_layer, node.source_datatype)
    if layer in hide:
        node.visible = False
    it.next()
view.zoom_fit()
view.save_image(png, 900, 720)
print(f"wrote {png}")
