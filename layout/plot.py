"""Render the drawn core to a PNG: klayout -zz -r layout/plot.py -rd gds=... -rd png=..."""
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.box()
view.save_image(png, 420, int(420 * box.height() / box.width()))
