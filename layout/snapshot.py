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

# keep the width and the file small
view.save_image(PNG, 1280, 620)
print(f"snapshot: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
