import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
RESULT = "results/asap7/weiqpll_ctrl/base/6_final.gds"

# routing layers of the kit, gds layer and colour
METALS = (
    ("M1", 19, 0x4060c0),
    ("M2", 20, 0x2f9e44),
    ("M3", 30, 0xd9480f),
    ("M4", 40, 0x7048e8),
    ("M5", 50, 0xc2255c),
    ("M6", 60, 0x1098ad),
    ("M7", 70, 0xf08c00),
)
BOUNDARY = 100


def layer(source, colour, dither):
    properties = lay.LayerProperties()
    properties.source = source
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither
    return properties


def main():
    work = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/flow"
    target = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/plots/logic_layout.png"
    layout = work / RESULT
    if not layout.is_file():
        sys.exit(f"no routed layout at {layout}")

    view = lay.LayoutView()
    view.load_layout(str(layout), False)
    view.clear_layers()
    view.insert_layer(view.end_layers(), layer(f"{BOUNDARY}/0", 0x000000, 1))
    for name, number, colour in METALS:
        view.insert_layer(view.end_layers(), layer(f"{number}/0", colour, 0 if number > 20 else 5))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(target), 1200, 1200)
    print(f"{target}: {layout}, routing layers {', '.join(name for name, _, _ in METALS)}")


if __name__ == "__main__":
    main()
