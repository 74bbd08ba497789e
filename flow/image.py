# klayout -zz -r flow/image.py -rd gds=GDS -rd lyp=LYP -rd png=PNG [-rd size=PIXELS]
import pya

size = int(globals().get("size", "640"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# pins, labels and fill would hide the drawing under them
for layer in view.each_layer():
    if layer.source_datatype not in (0, -1):
        layer.visible = False

view.zoom_fit()
view.save_image(png, size, size)
