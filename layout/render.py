import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("ruler-color", "#000000")
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# cell name above the drawing, a scale bar below it
cell = view.active_cellview().cell
box = cell.dbbox()
decade = 10 ** int(f"{box.width() / 4:e}".split("e")[1])
bar = max(step * decade for step in (1, 2, 5) if step * decade <= box.width() / 4)
below = box.bottom - 0.06 * box.height()
scale = lay.Annotation()
scale.p1 = db.DPoint(box.left, below)
scale.p2 = db.DPoint(box.left + bar, below)
scale.fmt = f"{bar:g} um"
scale.style = lay.Annotation.StyleRuler
view.insert_annotation(scale)
title = lay.Annotation()
title.p1 = title.p2 = db.DPoint(box.left, box.top + 0.04 * box.height())
title.fmt = f"{cell.name}, {box.width():.0f} x {box.height():.0f} um"
title.style = lay.Annotation.StyleLine
title.outline = lay.Annotation.OutlineDiag
view.insert_annotation(title)

view.zoom_box(box.enlarged(0.1 * box.width(), 0.12 * box.height()))
view.save_image(png, 640, 640)
