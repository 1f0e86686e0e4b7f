# Maytrip sequencer layout picture
# Run: klayout -zz -r flow/seq_layout_png.py -rd gds=GDS -rd png=PNG
import os

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech',
                                   'klayout', 'tech', 'sg13g2.lyp'))
view.set_config('text-visible', 'false')
view.set_config('background-color', '#ffffff')
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 640)
