# Picture of a layout, run by klayout -zz with -rd gds=, png= and lyp=
import pya

HEIGHT = 1100

# load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# hide the implants and the wells, which cover the devices
for layer in view.each_layer():
    if layer.source_layer in (64, 93, 94, 95) and layer.source_datatype in (20, 44):
        layer.visible = False

# keep the layout's aspect ratio
box = view.cellview(0).layout().top_cell().dbbox()
width = int(HEIGHT * box.width() / box.height() * 1.05)
view.zoom_fit()
view.save_image(png, width, HEIGHT)
print(f"wrote {png}")
