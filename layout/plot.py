# Run as: klayout -zz -r layout/plot.py -rd gds=IN.gds -rd png=OUT.png
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.max_hier()

# GDS layer/datatype, colour, stipple
LAYERS = [
    ((64, 18), 0x9060e0, 0),  # deep n-well
    ((64, 20), 0xd8c070, 0),  # n-well
    ((65, 20), 0x30a030, 0),  # diffusion and tap
    ((65, 44), 0x30a030, 0),
    ((66, 20), 0xd02020, 0),  # poly
    ((68, 20), 0x2040ff, 0),  # metal 1
    ((69, 20), 0xd020d0, 0),  # metal 2
    ((70, 20), 0x10a0a0, 0),  # metal 3
    ((71, 20), 0xf09000, 0),  # metal 4
    ((89, 44), 0x604020, 0),  # MIM top plate
]
view.clear_layers()
for (layer, datatype), colour, stipple in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = False
    view.insert_layer(view.end_layers(), props)

box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
size = int(width) if "width" in globals() else 800
view.save_image_with_options(png, size, int(size * box.height() / box.width()), 0, 0, 0, box, False)
