# Cell picture for the user guide
#
# Run with: klayout -zz -r doc/cell_picture.py -rd gds=GDS -rd png=PNG [-rd scale=PIXELS_PER_UM]
#           [-rd layers=LAYER/DATATYPE,...] [-rd labels=no]
# layers shows only the listed GDS layers; labels=no hides text
import os
import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds")
png = globals().get("png")
scale = float(globals().get("scale", "60"))
layers = globals().get("layers", "")
labels = globals().get("labels", "yes")
if not gds or not png:
    raise SystemExit("cell_picture: give -rd gds=FILE -rd png=FILE")
if not os.path.exists(gds):
    raise SystemExit(f"cell_picture: no GDS {gds}")

# Load the cell with the kit's layer colours
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()

# Show only the listed layers, and hide the labels, where asked
if layers:
    shown = set(layers.split(","))
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        source = f"{props.source_layer}/{props.source_datatype}"
        props.visible = source in shown
        view.set_layer_properties(it, props)
        it.next()
if labels not in ("yes", "no"):
    raise SystemExit(f"cell_picture: labels is yes or no, got {labels}")
view.set_config("text-visible", "true" if labels == "yes" else "false")
view.zoom_fit()

# Write the picture at a fixed scale
box = view.active_cellview().cell.dbbox()
width = int(box.width() * scale) + 40
height = int(box.height() * scale) + 40
view.save_image(png, width, height)
print(f"cell_picture: wrote {png} ({width} x {height})")
