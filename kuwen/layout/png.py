"""Run inside KLayout (`klayout -zz -r kuwen/layout/png.py -rd gds=... -rd png=...`): a PNG of the
written GDS with every drawn layer shown, for the reports. The kit's fill (datatype 28: the
finished tile's wafflefill, and its cell <top>_fill, which also holds metal5 fill on the drawing
layer) is hidden, so the picture shows the design under it."""
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)        # noqa: F821 (gds, png come from -rd)
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    if lp.source_datatype == 28:
        lp.visible = False
        view.set_layer_properties(it, lp)
    it.next()
ly = view.cellview(0).layout()
for c in ly.each_cell():
    if c.name.endswith("_fill"):
        view.hide_cell(c.cell_index(), 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)  # noqa: F821
