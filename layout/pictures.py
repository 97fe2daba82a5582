# writes doc/layout_CELL.png for each cell drawn in build/layout
import glob
import os

import klayout.lay as lay

WIDTH = 1200

for path in sorted(glob.glob(os.path.join("build", "layout", "*.gds"))):
    name = os.path.splitext(os.path.basename(path))[0]
    view = lay.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = int(WIDTH * box.height() / box.width())
    view.save_image(os.path.join("doc", f"layout_{name}.png"), WIDTH, height)
