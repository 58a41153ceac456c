"""Draws build/layout/replica1.gds into layout/replica1.png (KLayout in batch, $PYTHON_EXE).

Usage: $PYTHON_EXE layout/replica1_png.py build/layout/replica1.gds layout/replica1.png
Shows Activ, GatPoly, the rppd marker, Metal1-3, Metal5, TopMetal1 and the MIM, each in its own colour.
"""
import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
view.max_hier()
shown = {  # (layer, datatype): (colour, dither pattern)
    (1, 0): ("#2e8b57", 5),     # Activ
    (5, 0): ("#d02020", 9),     # GatPoly
    (128, 0): ("#a0a0a0", 1),   # rppd body marker
    (8, 0): ("#1f4fd0", 2),     # Metal1
    (10, 0): ("#c040c0", 3),    # Metal2
    (30, 0): ("#e08000", 4),    # Metal3
    (67, 0): ("#606060", 11),   # Metal5 (MIM bottom plates)
    (36, 0): ("#00a0a0", 12),   # MIM
    (126, 0): ("#806000", 13),  # TopMetal1 (MIM top plates)
}
ly = view.cellview(0).layout()
view.clear_layers()
for li in ly.layer_indexes():
    info = ly.get_info(li)
    key = (info.layer, info.datatype)
    if key not in shown:
        continue
    props = lay.LayerProperties()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.fill_color = props.frame_color = int(shown[key][0][1:], 16)
    props.dither_pattern = shown[key][1]
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 1200, 600)
