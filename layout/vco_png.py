# plumsa ring oscillator layout picture

import pya

# gds, lyp, png and title come from klayout's -rd options (make layout-png)
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)

# title above the drawing, in KLayout's own stroke font
layout = view.cellview(0).layout()
top = layout.top_cell()
box = top.dbbox()
layer = layout.layer(pya.LayerInfo(1000, 0, "title"))
text = pya.DText(title, box.left, box.top + 0.02 * box.height())
text.size = 0.012 * box.height()
top.shapes(layer).insert(text)
view.add_missing_layers()

view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-font", "0")
view.set_config("apply-text-trans", "true")
view.set_config("text-color", "#000000")
view.zoom_box(pya.DBox(box.left - 2, box.bottom - 2, box.right + 2, box.top + 0.06 * box.height()))
view.save_image(png, 700, 1900)
print("vco layout picture: " + png)
