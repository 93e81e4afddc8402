import pya

GDS = "build/layout/csa.gds"
PNG = "doc/csa_layout.png"
WIDTH = 1000

# Layers from the bottom up as (layer, datatype, colour, stipple). Stipple 0 is solid and 1 hollow; the
# hatched ones on the metals let the devices below show through. li1 is left out, since at this scale
# it only darkens every device.
LAYERS = [
    (64, 20, 0xe0f2d8, 0),  # nwell
    (65, 20, 0x40b040, 0),  # diff
    (65, 44, 0x207020, 0),  # tap
    (66, 20, 0xe03030, 0),  # poly
    (66, 13, 0xf0a0a0, 0),  # poly resistor
    (68, 20, 0x3050f0, 9),  # met1
    (69, 20, 0xd030d0, 5),  # met2
    (70, 20, 0x00a8a8, 9),  # met3
    (71, 20, 0xf09000, 5),  # met4
    (89, 44, 0x8a4a10, 12),  # capm
    (72, 20, 0x707070, 1),  # met5
]

view = pya.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()

for layer, datatype, colour, stipple in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "true")
for level in range(3):
    view.set_config(f"grid-style{level}", "invisible")
view.set_config("grid-show-ruler", "true")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")

# A margin round the block leaves room for the scale bar in the lower left corner.
box = view.active_cellview().cell.dbbox().enlarged(6.0, 6.0)
box = pya.DBox(box.left, box.bottom - 8.0, box.right, box.top)
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 2, 0, box, False)
