"""Generates doc/m2m_ladder_layout.png from build/layout/m2m_ladder.gds (run `make layout` first)."""

import sys

import klayout.lay as lay

SOURCE = "build/layout/m2m_ladder.gds"
TARGET = "doc/m2m_ladder_layout.png"

# the bus planes on met3 and met4 cover everything, so only the lower layers are shown
LAYERS = [
    ("diff", 65, 20, 0x2f7d32),
    ("poly", 66, 20, 0xc62828),
    ("met1", 68, 20, 0x1565c0),
    ("met2", 69, 20, 0xef6c00),
]


def main(source=SOURCE, target=TARGET):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.clear_layers()
    for name, layer, datatype, color in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1600, 480)


if __name__ == "__main__":
    main(*sys.argv[1:])
