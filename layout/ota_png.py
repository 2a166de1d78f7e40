import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ota_layout.png"

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# the lyp hides some layers; show every drawing layer but the fill and marker ones
hidden = {"areaid", "pr_bound", "text"}
for layer in view.each_layer():
    layer.visible = not any(word in layer.name.lower() for word in hidden)

view.save_image(png, 900, 540)
