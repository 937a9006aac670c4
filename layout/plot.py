# rgc layout plot
import os
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# Layers drawn in the plot, without implants and markers
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (126, 0), (128, 0)}


def main(gds=ROOT / "build/gds/rgc.gds", png=ROOT / "doc/rgc_layout.png", height=900):
    print(f"plot: reading {gds}")
    view = pya.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # hide every layer but the main ones
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    width = int(height * box.width() / box.height())
    view.resize(width, height)
    view.zoom_box(box)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"plot: wrote {png}, {width} x {height} px, {Path(png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main(*sys.argv[1:2])
