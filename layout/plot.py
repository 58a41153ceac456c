"""Draw a small PNG of a drawn block's GDS (KLayout in batch), the one PNG script of layout/:

    $PYTHON_EXE layout/plot.py build/layout/CELL.gds layout/CELL.png [WIDTH HEIGHT]
"""
import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
# The layers worth seeing at this scale, with the kit's GDS numbers: (layer, datatype, colour, name)
LAYERS = [(1, 0, 0x00cc66, "Activ"), (5, 0, 0xcc0000, "GatPoly"), (44, 0, 0x888888, "ThickGateOx"),
          (31, 0, 0xbbaa00, "NWell"), (14, 0, 0xdddd99, "pSD"), (8, 0, 0x3355ff, "Metal1"), (10, 0, 0xaa44cc, "Metal2"),
          (30, 0, 0xff8800, "Metal3"), (50, 0, 0x00aaaa, "Metal4"), (67, 0, 0x996633, "Metal5"),
          (36, 0, 0xff66aa, "MIM"), (126, 0, 0x444444, "TopMetal1"), (134, 0, 0x88bb00, "TopMetal2")]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, False)
view.clear_layers()
for layer, dt, colour, name in LAYERS:
    p = lay.LayerPropertiesNode()
    p.source = f"{layer}/{dt}@1"
    p.name = name
    p.fill_color = p.frame_color = colour
    p.dither_pattern = 5
    view.insert_layer(view.end_layers(), p)
view.max_hier()
view.zoom_fit()
w, h = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (900, 1200)
view.save_image(png, w, h)
