# Renders the routed sequencer to a PNG.
# Run as: klayout -zz -r flow/render.py -rd gds=GDS -rd png=PNG
import os

import pya

gds = globals().get("gds") or "build/flow/results/sky130hd/rq_seq/base/6_final.gds"
png = globals().get("png") or "doc/plots/rq_seq_routed.png"
layers = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/sky130hd/sky130hd.lyp")

if not os.path.exists(gds):
    raise SystemExit(f"{gds} is missing: run make flow first")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

image = view.get_image_with_options(800, 800, 0, 0, 0, view.box(), False)
if not image.save(png):
    raise SystemExit(f"could not write {png}")
