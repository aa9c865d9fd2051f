# -----------------------------------------------------------------------------
# block_picture.py  PNG of a routed block from its GDS
# -----------------------------------------------------------------------------
# klayout -zz -r tools/block_picture.py -rd gds=FILE -rd lyp=FILE -rd out=FILE
import sys

import pya

SIZE      = 900
MAX_BYTES = 300_000

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(out, SIZE, SIZE)

size = len(open(out, "rb").read())
if size > MAX_BYTES:
    print(f"block_picture: {out} is {size} bytes, more than {MAX_BYTES}", file=sys.stderr)
    sys.exit(1)
print(f"block_picture: wrote {out}, {size} bytes")
