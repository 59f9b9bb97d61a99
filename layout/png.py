"""Render gustr_ref_amp.gds to a small PNG for the documents."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=600)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(args.gds, True)
layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(layer_properties):
    view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()

# Keep the drawing readable at this size: wells, diffusion, poly and the first three metals
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}
layout = view.cellview(0).layout()
for node in view.each_layer():
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in shown

bbox = layout.top_cell().dbbox()
height = int(args.width * bbox.height() / bbox.width())
view.save_image(args.png, args.width, height)
