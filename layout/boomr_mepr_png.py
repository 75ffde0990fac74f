# Run as: klayout -zz -r layout/boomr_mepr_png.py -rd gds=GDS -rd png=PNG -rd lyp=LYP [-rd width=PIXELS] [-rd text=false]
import pya

WIDTH = int(globals().get("width", 1800))
MARGIN = 0.02

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", globals().get("text", "true"))

# Implants and markers hide the devices at this scale.
hidden = {"nsdm", "psdm", "lvtn", "hvtp", "npc", "areaid", "pwell", "licon1", "mcon", "via", "via2"}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    name = props.name.lower()
    if any(word in name for word in hidden):
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

box = view.active_cellview().cell.dbbox()
box = box.enlarged(box.width() * MARGIN, box.width() * MARGIN)
view.zoom_box(box)
view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))
