import os
import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hd", "sky130hd.lyp"))

# Drawn layers only, from diffusion to met5 with their cuts
DRAWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
         (67, 44), (68, 44), (69, 44), (70, 44), (71, 44)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in DRAWN

# Whole hierarchy in outline, without labels or grid
view.max_hier()
view.set_config("text-visible", "false")
view.set_config("inst-visible", "false")
view.set_config("no-stipple", "true")
view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 640, 640)
