# Draws the core's layout to a PNG with the kit's layer colours.
# Run as: klayout -zz -rd gds=PATH -rd lyp=PATH -rd out=PATH -r layout/plot_layout.py
import pya

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(out, 840, 1000)
