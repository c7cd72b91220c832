# klayout -zz -r layout/readout_core_png.py -rd gds=GDS -rd png=PNG
import pya

# layer, datatype, fill colour, stipple (0 solid, 1 hollow, others hatched)
LAYERS = [
    (64, 20, 0x88B4F0, 1),   # nwell
    (65, 20, 0x40C040, 0),   # diffusion
    (66, 20, 0xE04040, 0),   # poly
    (67, 20, 0xB070E0, 3),   # li
    (68, 20, 0x3070FF, 3),   # met1
    (69, 20, 0xF0A020, 0),   # met2
    (70, 20, 0x20C0C0, 1),   # met3
    (89, 44, 0x606060, 2),   # capm
    (71, 20, 0xD04090, 0),   # met4
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.clear_layers()
for layer, datatype, colour, stipple in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image_with_options(png, 900, 1140, 0, 0, 0, pya.DBox(), False)
