"""Core layout plot."""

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
    parser.add_argument("--height", type=int, default=1400)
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

    view.max_hier()
    if args.window:
        x1, y1, x2, y2 = (float(v) for v in args.window.split(","))
        view.zoom_box(db.DBox(x1, y1, x2, y2))
    else:
        view.zoom_fit()

    print(f"writing {args.png}")
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
