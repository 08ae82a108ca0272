"""Layout plot of a drawn block."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# Draw these layers only: diffusion, poly, local interconnect and the two metals
SHOWN = ["65/20", "66/20", "67/20", "68/20", "69/20", "64/20", "66/44", "67/44", "68/44", "70/44"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=500)
    parser.add_argument("--height", type=int, help="default: the width times the layout's aspect ratio")
    parser.add_argument("--window", help="x1,y1,x2,y2 in um")
    args = parser.parse_args()

    # load the layout with the PDK colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, 0)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    # hide everything but the drawing layers
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        key = f"{props.source_layer}/{props.source_datatype}"
        props.visible = key in SHOWN
        view.set_layer_properties(iterator, props)
        iterator.next()

    # show every level of a hierarchical layout such as the array
    view.max_hier()
    if args.window:
        x1, y1, x2, y2 = (float(v) for v in args.window.split(","))
        box = db.DBox(x1, y1, x2, y2)
    else:
        box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = args.height or max(1, round(args.width * box.height() / box.width()))

    print(f"writing {args.png} ({args.width} x {height})")
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
