# Picture of the drawn CDTA for the documents
#
# klayout -zz -r layout/png.py -rd inp=build/layout/cdta.gds -rd out=doc/cdta_layout.png
# The kit's layer colours; diffusion, poly, Metal1 to Metal5, the MIM and TopMetal1 shown, implants hidden.
import os
import pya

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0), (6, 0)}
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(inp, True)  # noqa: F821 (set by -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
    it.next()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
width = 720
view.save_image(out, width, int(width * box.height() / box.width()))  # noqa: F821
print("wrote", out)  # noqa: F821
