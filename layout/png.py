# Layout picture
import os
import pya

# gds and png come from klayout -rd
width = int(os.environ.get("PNG_WIDTH", "1200"))

# open the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# keep the picture proportional to the cell
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
