# cesta_core layout picture

import sys

import klayout.lay as lay

# Render the GDS with the kit's layer colours
gds, lyp, png = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 620)
print(f"plot: {png} written from {gds}")
