#!/usr/bin/env python3
"""Layout plot of a drawn cell.

Run with the Python that has the klayout module ($PYTHON_EXE):
    $PYTHON_EXE layout/plot_layout.py build/layout/cosal_pd.gds doc/cosal_pd-layout.png
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers shown, by GDS layer/datatype: wells, diffusion, poly, li, metals, vias
SHOWN = {
    (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
    (66, 44), (67, 44), (68, 44), (69, 44),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--height", type=int, default=420)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: {args.gds} not found; run make layout first")
    pdk = os.environ.get("PDK_ROOT", "")
    lyp = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"plot_layout: no layer properties at {lyp}; set PDK_ROOT")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    view.max_hier()

    # Hide everything but the drawn layers
    layout = view.cellview(0).layout()
    shown = 0
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        visible = info is not None and (info.layer, info.datatype) in SHOWN
        node.visible = visible
        shown += visible
        it.next()
    if shown == 0:
        sys.exit(f"plot_layout: none of the drawn layers is in {args.gds}")

    # Draw the whole cell on white
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"plot_layout: wrote {args.png} ({shown} layers) from {args.gds}")


if __name__ == "__main__":
    main()
