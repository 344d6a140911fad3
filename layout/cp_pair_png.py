"""Render the pump pair's GDS to a PNG with the kit's KLayout layer colours."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/cp_pair.gds")
    parser.add_argument("png", nargs="?", default="doc/cp_pair_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"{args.gds}: no such file (run make layout)")
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds)
    view.load_layer_props(layers)
    view.max_hier()
    top = view.active_cellview().layout().top_cell()
    if top is None or top.bbox().empty():
        sys.exit(f"{args.gds}: empty layout")
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
