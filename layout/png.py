# Layout picture
# KLayout draws the picture, because Magic's own plot has no layer colours in batch mode.
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# Draw every level of the hierarchy, fitted to the picture
print(f"drawing {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 800)
print(f"wrote {png}")
