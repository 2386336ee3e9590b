# ==============================================================================
# snapshot.py    small PNG of the drawn gain block
# ==============================================================================
import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("snapshot.py: no klayout module in this Python, run it with $PYTHON_EXE")

WIDTH = 1000

if len(sys.argv) != 3:
    sys.exit("usage: snapshot.py LAYOUT.gds IMAGE.png")
source, image = sys.argv[1:]
if not os.path.isfile(source):
    sys.exit(f"snapshot.py: {source} does not exist, run make layout first")
if not os.environ.get("PDK_ROOT"):
    sys.exit("snapshot.py: PDK_ROOT is not set")
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# The PCell labels cover the devices at this size, so only the drawn layers show.
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    if props.source_datatype not in (0,):
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

cell = view.active_cellview().cell
box = cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
height = round(WIDTH * box.height() / box.width())
os.makedirs(os.path.dirname(image) or ".", exist_ok=True)
view.save_image(image, WIDTH, height)
