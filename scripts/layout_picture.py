"""Layout picture of a block"""

import glob
import os
import sys

try:
    import klayout.lay as lay
except ImportError:
    import pya as lay

DEFAULT_WIDTH = 1600
BACKGROUND = "#ffffff"
MARGIN = 0.02

# Hide labels and contact cuts, which turn a whole block into noise at this scale.
HIDDEN = {(66, 44), (67, 44), (83, 44)}
LABEL_PURPOSE = 5

# Give li1 and capm dark colours, as the kit's pale ones vanish on white, and fill capm so a MIM shows through met4.
STYLES = {(67, 20): (0xa0522d, None), (89, 44): (0xff8000, 12)}


def fail(message):
    print(f"layout_picture: FAIL: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    found = sorted(glob.glob(os.path.join(root, "sky130A", "libs.tech", "klayout", "**", "*.lyp"), recursive=True))
    return found[0] if found else None


def draw(gds, out, width):
    print(f"layout_picture: {gds} -> {out} ({width} px wide)", flush=True)

    # Remove a stale picture, then check the input
    if os.path.exists(out):
        os.remove(out)
    if width <= 0:
        fail(f"width {width} is not a positive number of pixels")
    if not os.path.isfile(gds):
        fail(f"GDS {gds} does not exist")

    # Load the layout
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(gds, False)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    cellview = view.cellview(index)
    tops = cellview.layout().top_cells()
    if not tops:
        fail(f"{gds} has no top cell")
    top = max(tops, key=lambda cell: cell.bbox().area())
    if top.bbox().empty():
        fail(f"top cell {top.name} of {gds} is empty")
    cellview.cell = top

    # Colour the layers
    properties = layer_properties()
    if properties:
        print(f"layout_picture: layer properties {properties}", flush=True)
        view.load_layer_props(properties, True)
    else:
        print("layout_picture: no sky130A .lyp under $PDK_ROOT, using KLayout's default colours", flush=True)
    for layer in view.each_layer():
        key = (layer.source_layer, layer.source_datatype)
        layer.visible = key not in HIDDEN and layer.source_datatype != LABEL_PURPOSE
        if key in STYLES:
            colour, pattern = STYLES[key]
            layer.fill_color = layer.frame_color = colour
            if pattern is not None:
                layer.dither_pattern = pattern

    # Save the picture
    view.max_hier()
    box = top.dbbox()
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    height = max(1, round(width * box.height() / box.width()))
    try:
        view.save_image_with_options(out, width, height, 0, 0, 0, box, False)
    except RuntimeError as error:
        fail(f"{out} was not written: {error}")
    if not os.path.isfile(out) or os.path.getsize(out) == 0:
        fail(f"{out} was not written")
    print(f"layout_picture: wrote {out} ({width} x {height} px) of top cell {top.name}", flush=True)


def pixels(text):
    try:
        return int(text)
    except ValueError:
        fail(f"width {text!r} is not a whole number of pixels")


# Read the arguments from klayout -rd or the command line
if "gds" in globals() and "out" in globals():
    draw(gds, out, pixels(globals().get("width", DEFAULT_WIDTH)))
elif __name__ == "__main__" and len(sys.argv) in (3, 4):
    draw(sys.argv[1], sys.argv[2], pixels(sys.argv[3]) if len(sys.argv) == 4 else DEFAULT_WIDTH)
else:
    fail("usage: klayout -zz -r layout_picture.py -rd gds=GDS -rd out=PNG [-rd width=PIXELS]"
         " or python layout_picture.py GDS PNG [PIXELS]")
