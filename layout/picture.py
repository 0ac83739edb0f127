"""Generate doc/core_layout.png, a picture of the drawn core, from its GDS."""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/core/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Render the top cell with the kit's layer colours
print(f"picture: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.exists(layers):
    view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 720, 850)
print(f"picture: wrote {png}")
