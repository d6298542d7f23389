# Tavbuf core layout plot, generates doc/layout.png

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# Layers shown, lowest first, without the implants that would hide the devices
SHOWN = ["64/18", "64/20", "65/20", "65/44", "66/20", "66/13", "67/20", "68/20", "69/20", "70/20", "71/20", "125/44"]


def main():
    parser = argparse.ArgumentParser(description="Plot the Tavbuf core layout")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/tavbuf_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/layout.png"))
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))

    # Hide what is not listed
    for node in view.each_layer():
        source = node.source.split("@")[0]
        node.visible = source in SHOWN
    view.max_hier()

    # Write the image with the layout's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(args.out, args.width, height)
    print(f"render: wrote {args.out}, {args.width} x {height} px")


if __name__ == "__main__":
    main()
