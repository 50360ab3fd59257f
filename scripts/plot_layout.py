"""Generates doc/m2m_ladder_layout.png from build/layout/m2m_ladder.gds (run `make layout` first)."""

import sys

import klayout.lay as lay

SOURCE = "build/layout/m2m_ladder.gds"
TARGET = "doc/m2m_ladder_layout.png"

# name, layer, datatype, colour, dither pattern (0 solid, 1 outline, 5 hatched)
LAYERS = [
    ("diff", 65, 20, 0x2f7d32, 0),
    ("poly", 66, 20, 0xc62828, 0),
    ("met1", 68, 20, 0x1565c0, 0),
    ("met2", 69, 20, 0xef6c00, 0),
    ("met3", 70, 20, 0x6a1b9a, 5),
    ("met4", 71, 20, 0x6a1b9a, 1),
    ("met5", 72, 20, 0x000000, 1),
]


def main(source=SOURCE, target=TARGET):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.clear_layers()
    for name, layer, datatype, color, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = pattern
        props.width = 2 if pattern == 1 else 1
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1600, 520)


if __name__ == "__main__":
    main(*sys.argv[1:])
