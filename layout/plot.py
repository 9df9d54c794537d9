# Layout picture for the docs
#
# Run as: klayout -zz -r layout/plot.py -rd gds=FILE -rd png=FILE

import os
import pya

size = 680
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, size, size)
print(f"plot: wrote {png}")
