# Adaptor P0 layout picture
#
# Run as: klayout -zz -r layout/plot_layout.py -rd gds=IN.gds -rd lyp=LAYERS.lyp -rd png=OUT.png

import pya

WIDTH = 520

# open the layout with the kit's layer colours
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()

# hide the marker and implant layers that would cover the drawing
hidden = ("ThickGateOx", "pSD", "nSD", "Cont", "TEXT", "Substrate")
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if any(node.name.startswith(name) for name in hidden):
        node.visible = False
    iterator.next()

# keep the cell's aspect ratio
box = view.cellview(index).cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
print(f"plot_layout: {png}, {WIDTH} x {height} pixels")
