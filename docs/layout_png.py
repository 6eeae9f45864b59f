# klayout -zz -r docs/layout_png.py -rd gds=build/gds/caps.gds -rd out=docs/caps_layout.png
import pya

# LAYERS SHOWN (GDS layer, datatype): fill colour, stipple
SHOWN = {
    (64, 20): (0xb0b000, 1),    # nwell
    (65, 20): (0x00a000, 0),    # diff
    (65, 44): (0x006000, 0),    # tap
    (66, 20): (0xd02020, 0),    # poly
    (68, 20): (0x00a0a0, 2),    # met1
    (69, 20): (0xa060ff, 2),    # met2
    (70, 20): (0x3060ff, 3),    # met3
    (89, 44): (0x40d040, 5),    # capm
    (71, 20): (0xff4040, 2),    # met4
    (70, 44): (0x202020, 0),    # via3
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.2")
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in SHOWN or key[1] == 5
    if key in SHOWN:
        colour, stipple = SHOWN[key]
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
    view.set_layer_properties(it, props)
    it.next()
view.zoom_fit()
view.save_image(out, 640, 800)
