"""Draw the VCO layout into a PNG for the datasheet: python3 layout/plot.py GDS PNG"""

import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer/datatype, colour, drawn in this order
LAYERS = [
    ((64, 20), "#b0d0ff"),   # nwell
    ((65, 20), "#60c060"),   # diff
    ((66, 20), "#d04040"),   # poly
    ((66, 13), "#e0a000"),   # poly resistor id
    ((68, 20), "#4060ff"),   # metal1
    ((69, 20), "#c040c0"),   # metal2
    ((70, 20), "#20b0b0"),   # metal3
    ((71, 20), "#808000"),   # metal4
    ((75, 20), "#ff8000"),   # MIM cap
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    layout = view.cellview(0).layout()
    for (layer, datatype), colour in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1000, 1000)


if __name__ == "__main__":
    main(*sys.argv[1:3])
