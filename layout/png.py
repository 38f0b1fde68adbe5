# Picture of the drawn core for the README, from the built GDS.
import pya

view = pya.LayoutView()
view.load_layout("build/layout/cavsd2_int1core.gds", 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image("doc/int1core_layout.png", 900, 1000)
