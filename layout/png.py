"""Layout picture through KLayout"""

import os
import sys

import klayout.lay as lay

# show these GDS layers and datatypes, and hide implants and markers
SHOWN = {
    (64, 20),  # nwell
    (65, 20),  # diffusion
    (65, 44),  # tap
    (66, 20),  # poly
    (66, 44),  # licon
    (67, 20),  # li1
    (67, 44),  # mcon
    (68, 20),  # met1
    (68, 44),  # via
    (69, 20),  # met2
    (69, 44),  # via2
    (70, 20),  # met3
    (70, 44),  # via3
    (71, 20),  # met4
    (89, 44),  # capm
}


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: png.py CELL.gds OUT.png [width]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

    # load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # hide every other layer
    layout = view.cellview(0).layout()
    shown = 0
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        visible = info is not None and (info.layer, info.datatype) in SHOWN
        node.visible = visible
        shown += visible
    print(f"png: {shown} layers shown")

    # fit the cell and keep its aspect ratio
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = layout.top_cell().dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"png: wrote {png} ({width} x {height})")


if __name__ == "__main__":
    main()
