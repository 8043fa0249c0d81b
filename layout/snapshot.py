# layout snapshots
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

for cell in ("ptat_core", "bjt_frontend"):
    source = "build/layout/%s.gds" % cell
    target = "layout/%s.png" % cell
    print("drawing %s into %s" % (source, target))

    # load the GDS with the kit's colours
    view = pya.LayoutView()
    view.load_layout(source, False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # keep the image small
    view.save_image(target, 800, 800)
    print("%s: %d bytes" % (target, os.path.getsize(target)))
