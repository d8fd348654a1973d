# KLayout script: render one cell of a GDS to PNG with the kit's layer colours.
#   klayout -zz -rd gds=out/gds/X.gds -rd cell=X -rd png=out/X.png -rd lyp=... -r scripts/render_png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
ly = view.cellview(0).layout()
view.select_cell(ly.cell(cell).cell_index(), 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.zoom_fit()
view.save_image(png, int(w) if "w" in globals() else 1400, int(h) if "h" in globals() else 900)
