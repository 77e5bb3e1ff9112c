# Layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Read the paths from the environment
try:
    gds, png, layers = os.environ["GDS"], os.environ["PNG"], os.environ["LYP"]
    width = int(os.environ.get("WIDTH", "900"))
except KeyError as missing:
    sys.exit(f"layout-picture: set {missing.args[0]} in the environment")
except ValueError:
    sys.exit("layout-picture: WIDTH must be a whole number of pixels")
for path in (gds, layers):
    if not os.path.isfile(path):
        sys.exit(f"layout-picture: cannot read {path}")

# Load the cell with the kit's layer colours and fit it to the picture
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
top = view.cellview(0).cell
box = top.dbbox()
height = max(1, round(width * box.height() / box.width()))

# Write the picture and report the cell's outline
view.save_image(png, width, height)
print(f"layout-picture: {top.name} {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, {png}")
