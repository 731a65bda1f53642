# ----------------------------------------------------------------------------
# snapshot.py -- picture of the amplifier core layout
# ----------------------------------------------------------------------------
#
# klayout -zz -r layout/snapshot.py -rd gds=build/layout/ota.gds -rd png=doc/ota_layout.png

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the capacitor top metal would hide everything under it
for layer in view.each_layer():
    if layer.source_layer in (126, 129, 125):
        layer.visible = False

view.zoom_fit()
view.save_image(png, 900, 720)
