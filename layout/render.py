import pya

HIDDEN = (63, 51, 52, 40)  # PCell markers: TEXT, HeatTrans, HeatRes, Substrate
WIDTH, HEIGHT = 720, 760

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layer_props(pdk_root + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if node.source_layer in HIDDEN:
        node.visible = False
        view.set_layer_properties(layers, node)
    layers.next()
view.max_hier()
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(pya.DVector(8, 4)))
view.save_image(png, WIDTH, HEIGHT)
