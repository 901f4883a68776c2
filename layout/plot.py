# Writes doc/kunoff_comparator.png, a picture of the drawn comparator, from the
# GDS that make layout writes. Run from the project root with
# klayout -b -r layout/plot.py
import os
import sys
import klayout.lay as lay

gds = "build/layout/kunoff_comparator.gds"
png = "doc/kunoff_comparator.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(gds):
    print(f"plot.py: no {gds}, run make layout first", file=sys.stderr)
    sys.exit(1)

view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.exists(layers):
    view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 700)
print(f"plot.py: wrote {png}")
