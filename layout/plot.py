"""Picture of the drawn biquad 2 (build/layout/culmen_bq2.gds, from make layout) for doc/."""
import os
import sys

import klayout.lay as lay

LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds="build/layout/culmen_bq2.gds", png="doc/culmen_bq2_layout.png", width="500"):
    width = int(width)
    if not os.path.isfile(gds):
        sys.exit(f"{gds} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], LAYERS)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, width, height)
    print(f"wrote {png} ({width} x {height})")


if __name__ == "__main__":
    main(*sys.argv[1:])
