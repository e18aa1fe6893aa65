"""Picture of the routed ustro_logic, drawn from the flow's final GDS with the klayout module.

Run with $PYTHON_EXE, which has klayout: plot_layout.py GDS PNG
"""

import sys
from pathlib import Path

import klayout.lay as lay

SIZE = 700

# routing layers of the ASAP7 GDS, M1 left out because the cells fill it
METALS = [("M2", 20, "#1f77b4"), ("M3", 30, "#d62728"), ("M4", 40, "#2ca02c"),
          ("M5", 50, "#9467bd"), ("M6", 60, "#ff7f0e"), ("M7", 70, "#8c564b")]


def main(gds, png):
    if not gds.is_file():
        raise SystemExit(f"plot_layout: {gds} not found")
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, number, colour in METALS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/0@1"
        props.name = name
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), SIZE, SIZE)
    print(f"plot_layout: {png} from {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py GDS PNG")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
