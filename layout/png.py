# layout pictures: the comparator core and the DAC's capacitor array
import os
import sys

import klayout.db as db
import klayout.lay as lay

# shown layers: (layer, datatype) from the kit's layer map
SHOWN = {
    (31, 0): "NWell",
    (1, 0): "Activ",
    (14, 0): "pSD",
    (5, 0): "GatPoly",
    (6, 0): "Cont",
    (8, 0): "Metal1",
    (10, 0): "Metal2",
    (30, 0): "Metal3",
    (50, 0): "Metal4",
    (8, 25): "Metal1 text",
    (10, 25): "Metal2 text",
    (30, 25): "Metal3 text",
    (50, 25): "Metal4 text",
    (49, 0): "Via3",
    (66, 0): "Via4",
    (67, 0): "Metal5",
    (36, 0): "MIM",
    (129, 0): "Vmim",
    (125, 0): "TopVia1",
    (126, 0): "TopMetal1",
    (126, 25): "TopMetal1 text",
}
# fill pattern: 0 solid, 1 outline, others the kit's hatches
FILL = {(31, 0): 1, (14, 0): 1, (1, 0): 0, (5, 0): 0, (6, 0): 0,
        (67, 0): 1, (36, 0): 1, (129, 0): 1, (126, 0): 5, (49, 0): 0, (66, 0): 0, (125, 0): 0}
# colours where the kit's are too pale on white: the array's plates and top metal
COLOUR = {(67, 0): 0x9a9a9a, (36, 0): 0x268c6b, (129, 0): 0x268c6b, (126, 0): 0xc07800, (126, 25): 0x804000}


def arguments():
    """GDS and PNG paths from the command line, or from klayout -rd gds=... -rd png=..."""
    if len(sys.argv) >= 3 and sys.argv[1].endswith(".gds"):
        return sys.argv[1], sys.argv[2]
    names = globals()
    if "gds" in names and "png" in names:
        return names["gds"], names["png"]
    sys.exit("usage: png.py LAYOUT.gds PICTURE.png")


def main():
    gds, png = arguments()
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    # drop the layers not in the list, and the stipples that swell the file
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        key = (node.source_layer, node.source_datatype)
        if key not in SHOWN:
            node.visible = False
        else:
            if key in FILL:
                node.dither_pattern = FILL[key]
            if key in COLOUR:
                node.fill_color = COLOUR[key]
                node.frame_color = COLOUR[key]
        view.set_layer_properties(it, node)
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("default-text-size", "0.6")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell().dbbox()
    margin = 1.5
    view.zoom_box(top.enlarged(margin, margin))
    # the longer side sets the size: 1400 px up a tall cell, 1800 px across a wide one
    aspect = (top.width() + 2 * margin) / (top.height() + 2 * margin)
    if aspect <= 1:
        height = 1400
        width = int(height * aspect)
    else:
        width = 1800
        height = int(width / aspect)
    view.save_image(png, width, height)
    if not os.path.exists(png) or os.path.getsize(png) == 0:
        sys.exit(f"ERROR: no picture written to {png}")
    print(f"{png}: {width} x {height} px, cell {top.width():.2f} x {top.height():.2f} um")


main()
