# =============================================================================
# picture.py                    PNG of the drawn first integrator
# =============================================================================
# klayout -zz -rd gds=build/int1.gds -rd out=doc/int1_layout.png -r layout/picture.py

import pya

WIDTH, HEIGHT = 1200, 900

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# layer colours from the kit's display file
tech = pya.Technology.technology_by_name("sg13g2")
properties = tech.eff_layer_properties_file() if tech else ""
if properties:
    view.load_layer_props(properties)

view.zoom_fit()
view.save_image(out, WIDTH, HEIGHT)
