# Cell picture for the user guide
#
# Run with: klayout -zz -r doc/cell_picture.py -rd gds=GDS -rd png=PNG [-rd scale=PIXELS_PER_UM]
import os
import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds")
png = globals().get("png")
scale = float(globals().get("scale", "60"))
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
view.zoom_fit()

# Write the picture at a fixed scale
box = view.active_cellview().cell.dbbox()
width = int(box.width() * scale) + 40
height = int(box.height() * scale) + 40
view.save_image(png, width, height)
print(f"cell_picture: wrote {png} ({width} x {height})")
