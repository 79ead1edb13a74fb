# Layout picture

import os
import sys
from pathlib import Path

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# load the layout with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(str(colours))
view.max_hier()
view.zoom_fit()

# write it at a small size
print(f"rendering {gds} to {png}")
view.save_image(png, 1200, 300)
