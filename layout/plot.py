# KLayout in batch: draws the written GDS of the core as a PNG
# ($PYTHON_EXE layout/plot.py GDS PNG)
import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(png, 1600, 260)
