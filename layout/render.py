# Picture of the drawn code group for the docs: klayout -zz -rd gds=... -rd png=... -r render.py
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
width = 1200
view.save_image(png, width, int(width * box.height() / box.width()))
