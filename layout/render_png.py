# ---------------------------------------------------------------------------
# render_png.py  renders a GDS layout to a PNG with KLayout
# ---------------------------------------------------------------------------
# klayout -zz -rd gds=IN.gds -rd png=OUT.png [-rd width=900] -r layout/render_png.py

import pya

# layer, datatype: fill colour, drawn in this order
LAYERS = [
    ((64, 20), 0xd0d0ff),  # nwell
    ((65, 20), 0x40c040),  # diffusion
    ((65, 44), 0x208020),  # tap
    ((66, 20), 0xe03030),  # poly
    ((67, 20), 0xb090e0),  # li
    ((68, 20), 0x3070f0),  # metal1
    ((69, 20), 0xe070e0),  # metal2
    ((70, 20), 0x30c0c0),  # metal3
    ((89, 44), 0xf0c040),  # MIM top plate
    ((71, 20), 0xa06030),  # metal4
    ((69, 44), 0x202020),  # via1
    ((70, 44), 0x606060),  # via2
    ((71, 44), 0x303030),  # via3
]

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("render_png.py needs -rd gds=... -rd png=...")
width = int(globals().get("width", "900"))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.6")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if layer in (64,) else 2
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
for datatype in (5, 16):
    for layer in (68, 69, 70):
        props = pya.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = view.cellview(index).cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"{png}: {width} x {height}, cell {box.width():.2f} x {box.height():.2f} um")
