"""Run inside KLayout (`klayout -zz -r kuwen/layout/png.py -rd gds=... -rd png=...`): a PNG of the
written GDS with every layer shown, for the reports."""
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)        # noqa: F821 (gds, png come from -rd)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)  # noqa: F821
