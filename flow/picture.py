"""Test block picture"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=Path("build/block/atoll_block.gds"))
    parser.add_argument("--out", type=Path, default=Path("doc/atoll_block.png"))
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"picture: error: {args.gds} is missing; run make block first", file=sys.stderr)
        return 1
    if "PDK_ROOT" not in os.environ:
        print("picture: error: PDK_ROOT is not set", file=sys.stderr)
        return 1

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES))
    view.max_hier()

    # Draw the die at its own aspect ratio
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image_with_options(str(args.out), args.width, height, 0, 0, 0, box, False)
    print(f"picture: {args.gds} drawn to {args.out} ({args.width} by {height} pixels)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
