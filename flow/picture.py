"""Draws the committed doc/img/rx_logic_routed.png from the routed GDS of a flow run."""
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "flow" / "results" / "sky130hd" / "rx_logic" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "img" / "rx_logic_routed.png"

# sky130 drawing layers, bottom to top
LAYERS = {
    (67, 20): 0x606060,
    (68, 20): 0x3070ff,
    (69, 20): 0xff3030,
    (70, 20): 0x30c030,
    (71, 20): 0xe0c020,
    (72, 20): 0xc040e0,
}


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else PNG
    if not gds.is_file():
        sys.exit(f"picture: no layout at {gds}; run the flow first")

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for (layer, datatype), color in LAYERS.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = color
        node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 720, 720)
    print(f"picture: {png} ({png.stat().st_size} bytes)")


if __name__ == "__main__":
    main()
