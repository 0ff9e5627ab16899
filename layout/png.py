# Run by kit.py as: klayout -zz -r layout/png.py -rd gds=CELL.gds -rd png=CELL.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821, set by -rd
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 480)  # noqa: F821, set by -rd
