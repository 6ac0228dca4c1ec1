# Renders a layout to a PNG. The drawn N array gets the whole row above and three columns at
# its centre below; with whole=1 (the routed sequencer) the whole block is drawn as one square.
# Run as: klayout -zz -r layout/render.py -rd gds=GDS -rd png=PNG [-rd whole=1 -rd layers=LYP]
import os

import pya

gds = globals().get("gds") or "build/layout/rq_narray.gds"
png = globals().get("png") or "doc/plots/rq_narray_layout.png"
layers = globals().get("layers") or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                 "sky130A/libs.tech/klayout/tech/sky130A.lyp")
whole_block = globals().get("whole") == "1"

if not os.path.exists(gds):
    raise SystemExit(f"{gds} is missing: build it first")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

if whole_block:
    view.zoom_fit()
    if not view.get_image_with_options(800, 800, 0, 0, 0, view.box(), False).save(png):
        raise SystemExit(f"could not write {png}")
    raise SystemExit(0)

# metal5 straps hide everything under them, so they are drawn as outlines only
node = view.begin_layers()
while not node.at_end():
    if (node.current().source_layer, node.current().source_datatype) == (72, 20):
        props = node.current().dup()
        props.dither_pattern = 1
        view.set_layer_properties(node, props)
    node.next()

top = view.cellview(0).layout().top_cell().dbbox()
pitch = 26.0
centre = top.center().x
width = 1000
margin = 2.0


def snapshot(left, right, height):
    box = pya.DBox(left, top.bottom - margin, right, top.top + margin)
    return view.get_image_with_options(width, height, 0, 0, 0, box, False)


whole = snapshot(top.left, top.right, 100)
detail = snapshot(centre - 1.5 * pitch, centre + 1.5 * pitch, 900)

sheet = pya.QImage(width, whole.height() + detail.height() + 10, pya.QImage.Format_RGB32)
sheet.fill(0xffffff)
painter = pya.QPainter(sheet)
painter.drawImage(0, 0, whole)
painter.drawImage(0, whole.height() + 10, detail)
painter.end()
if not sheet.save(png):
    raise SystemExit(f"could not write {png}")
