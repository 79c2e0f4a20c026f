# Picture of the drawn array core: doc/array_layout.png from build/gds/array.gds.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/plot_layout.py
import os
import pya

HERE = os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else os.getcwd()
ROOT = os.path.dirname(HERE) if os.path.basename(HERE) == "scripts" else os.getcwd()

view = pya.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "gds", "array.gds"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
COLOURS = {(1, 0): 0x20a020, (5, 0): 0xd02020, (31, 0): 0xc8c8ff, (8, 0): 0x2050ff,
           (10, 0): 0xe0a000, (30, 0): 0xa040c0}
view.clear_layers()
for (layer, datatype), colour in COLOURS.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 0 if layer == 31 else 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
path = os.path.join(ROOT, "doc", "array_layout.png")
view.save_image(path, 1200, 636)
print(f"wrote {path} ({os.path.getsize(path)} bytes)")
