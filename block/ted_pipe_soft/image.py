# ============================================================================
# image.py    PNG of the routed ted_pipe_soft
# ============================================================================

# Run as: klayout -zz -r image.py -rd gds=GDS -rd lyp=LYP -rd png=PNG
import os

import pya

for path in (gds, lyp):
    if not os.path.isfile(path):
        raise RuntimeError(f"{path} is missing")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 1600)
print(png)
