"""Generates doc/stage1_core_layout.png from build/layout/stage1_core.gds.

Run with the Python that has the klayout module ($PYTHON_EXE).
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/stage1_core.gds")
    parser.add_argument("--out", default="doc/stage1_core_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}; run make layout first")
    layers = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"no layer properties at {layers}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"{args.gds} is empty")
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.out, args.width, height)
    print(f"{args.out}: {args.width} x {height} px, {os.path.getsize(args.out) // 1024} kB")


if __name__ == "__main__":
    main()
