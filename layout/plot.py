"""Layout plots of the drawn blocks"""

import pathlib

import pya

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYOUTS = ROOT / "build" / "layout"

# Each block's plot and its size in pixels
PLOTS = [("dac_core", ROOT / "doc" / "dac_core_layout.png", 900, 820),
         ("vi_converter", ROOT / "doc" / "vi_converter_layout.png", 640, 900)]

# Layers drawn, bottom up, with their fill colours
LAYERS = [
    ((64, 20), 0xc8c8a0, "nwell"),
    ((65, 20), 0x40a040, "diff"),
    ((66, 20), 0xd04040, "poly"),
    ((67, 20), 0x9070c0, "li1"),
    ((68, 20), 0x4060e0, "met1"),
    ((69, 20), 0xe040e0, "met2"),
    ((70, 20), 0x30c0c0, "met3"),
    ((71, 20), 0xe09020, "met4"),
]


def plot(cell, path, width, height):
    view = pya.LayoutView()
    view.load_layout(str(LAYOUTS / f"{cell}.gds"), False)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()

    # Add one solid, half-transparent layer entry each
    for (layer, datatype), colour, name in LAYERS:
        entry = pya.LayerPropertiesNode()
        entry.source = f"{layer}/{datatype}@1"
        entry.name = name
        entry.fill_color = colour
        entry.frame_color = colour
        entry.dither_pattern = 0
        entry.transparent = True
        view.insert_layer(view.end_layers(), entry)

    view.zoom_fit()
    path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(path), width, height)
    print(f"plot: wrote {path.relative_to(ROOT)}, {path.stat().st_size // 1024} kB")


def main():
    for cell, path, width, height in PLOTS:
        plot(cell, path, width, height)


main()
