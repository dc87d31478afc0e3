import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout("build/layout/core.gds", 0)
view.max_hier()

# drawing layers of the PDK by GDS number, in stacking order
layers = [
    ("nwell", 64, 20, "#c8e6c9"),
    ("diff", 65, 20, "#66bb6a"),
    ("tap", 65, 44, "#a5d6a7"),
    ("poly", 66, 20, "#e53935"),
    ("li1", 67, 20, "#ab47bc"),
    ("met1", 68, 20, "#1e88e5"),
    ("met2", 69, 20, "#8e24aa"),
    ("met3", 70, 20, "#00897b"),
    ("capm", 89, 44, "#ff8f00"),
    ("met4", 71, 20, "#fdd835"),
]
view.clear_layers()
for name, layer, datatype, color in layers:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = int(color[1:], 16)
    node.frame_color = int(color[1:], 16)
    node.dither_pattern = 0 if name in ("nwell", "capm") else 5
    node.transparent = True
    view.insert_layer(view.end_layers(), node)

view.zoom_fit()
view.save_image("doc/core-layout.png", 1000, 800)
