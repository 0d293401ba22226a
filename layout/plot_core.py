import os
import sys

import klayout.lay as lay

WIDTH = 480

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(source)
view.load_layer_props(os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp'))
view.max_hier()
view.set_config('text-visible', 'false')
view.set_config('background-color', '#ffffff')
view.zoom_fit()

# keep the aspect of the drawing, with a small margin
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width()) + 20
view.save_image(target, WIDTH, height)
