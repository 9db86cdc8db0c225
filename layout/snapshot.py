# Layout snapshot

import os
import sys

import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

view = lay.LayoutView()
view.load_layout(GDS, os.path.join(TECH, "sg13g2.lyt"), True)
view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# size the picture to the cell, 1200 pixels on its long side, to keep the file small
box = view.active_cellview().cell.dbbox()
scale = 1200 / max(box.width(), box.height())
view.save_image(PNG, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
print(f"snapshot: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
