"""Generates doc/osavia_afe_layout.png from the built GDS: python3 layout/osavia_afe_png.py build/osavia_afe.gds doc/osavia_afe_layout.png"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# hide implants and markers, so that wells, diffusion, poly and metals read
shown = {"nwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "via", "via2", "via3", "mcon", "licon1"}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    name = props.name.split(".")[0].split(" ")[0].lower() if props.name else ""
    props.visible = any(name.startswith(s) for s in shown)
    view.set_layer_properties(it, props)
    it.next()

view.zoom_fit()
view.save_image(png, 520, 1400)
