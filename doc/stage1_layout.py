# Writes doc/stage1_layout.png from build/layout/stage1.gds (make layout first):
#   klayout -zz -r doc/stage1_layout.py
import pya

# drawn layers shown: wells, diffusion, poly, li, metals 1 to 4, MIM
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

view = pya.LayoutView()
view.load_layout("build/layout/stage1.gds", 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(it, props)
    it.next()
view.zoom_fit()
view.save_image("doc/stage1_layout.png", 1400, 1000)
