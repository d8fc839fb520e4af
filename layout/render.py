import pya

GDS = globals().get("gds", "build/gds/multivibrator.gds")
PNG = globals().get("png", "doc/multivibrator_layout.png")
SIZE = 800

# layer, datatype, colour, stipple (0 solid, 1 hollow, others hatched)
LAYERS = [
    (31, 0, 0xb0b0b0, 1, "NWell"),
    (1, 0, 0x2e9a2e, 0, "Activ"),
    (5, 0, 0xd03030, 0, "GatPoly"),
    (8, 0, 0x3050d0, 5, "Metal1"),
    (10, 0, 0xd08000, 5, "Metal2"),
    (30, 0, 0x9030c0, 0, "Metal3"),
    (50, 0, 0x00a0a0, 9, "Metal4"),
    (67, 0, 0x808000, 1, "Metal5"),
    (36, 0, 0xc06080, 13, "MIM"),
    (126, 0, 0x604020, 1, "TopMetal1"),
    (134, 0, 0xe0a040, 9, "TopMetal2"),
    (30, 25, 0x000000, 1, "Metal3.text"),
]

view = pya.LayoutView()
view.load_layout(GDS, False)
view.clear_layers()
for layer, datatype, colour, stipple, name in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")
view.zoom_fit()
view.save_image_with_options(PNG, SIZE, SIZE, 0, 0, 0, pya.DBox(), False)
print(f"render.py: {PNG}")
