import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS, bottom to top
LAYERS = [
    ("dnwell", 64, 18, "#8060c0", 2),
    ("nwell", 64, 20, "#c0a000", 1),
    ("diff", 65, 20, "#00a000", 0),
    ("tap", 65, 44, "#008080", 0),
    ("poly", 66, 20, "#c00000", 0),
    ("met1", 68, 20, "#0060ff", 0),
    ("met2", 69, 20, "#ff40ff", 0),
    ("met3", 70, 20, "#00c0c0", 0),
    ("capm", 89, 44, "#ff8000", 0),
    ("met4", 71, 20, "#606060", 0),
    ("capm2", 97, 44, "#c06000", 0),
    ("met5", 72, 20, "#404080", 0),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, color, pattern in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}"
        properties.name = name
        properties.fill_color = int(color[1:], 16)
        properties.frame_color = int(color[1:], 16)
        properties.dither_pattern = pattern
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    view.save_image(png, 900, 600)


if __name__ == "__main__":
    main()
