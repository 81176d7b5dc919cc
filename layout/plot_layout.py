"""Draws build/layout/dco.gds (built by layout/dco.tcl) to a PNG with KLayout's layout view and
the kit's layer colours: `$PYTHON_EXE layout/plot_layout.py [GDS] [PNG]`. The picture in docs/
is made by this script from the built layout; nothing here is committed from a GDS."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/dco.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "docs/dco_layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                   "sg13g2.lyp")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
idx = view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
top = view.cellview(idx).layout().top_cell()
if top is None or top.name != "dco":
    sys.exit(f"{gds}: the top cell is {top.name if top else 'missing'}, not dco")
view.zoom_fit()
box = top.dbbox()
view.save_image(png, 480, int(round(480 * box.height() / box.width())))
print(f"wrote {png}: cell {top.name}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
