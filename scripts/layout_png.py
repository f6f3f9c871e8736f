"""Render a GDS to a small PNG for the documents."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000
MAX_HEIGHT = 1400

# drawn layers worth seeing, by GDS number: diffusion, poly, wells, emitter
# windows, MIM, contacts, metals and vias, port labels and the cell outline
SHOWN = {
    (1, 0), (5, 0), (31, 0), (14, 0), (33, 0), (36, 0), (129, 0), (6, 0),
    (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
    (66, 0), (67, 0), (125, 0), (126, 0), (133, 0), (134, 0),
    (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25),
    (189, 4),
}


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        fail(f"no layer properties at {path}")
    return path


def read(path):
    if not os.path.isfile(path):
        fail(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path} as a layout: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, expected one")
    if tops[0].bbox().empty():
        fail(f"{path}: top cell {tops[0].name} is empty")
    return layout, tops[0]


def render(gds, png):
    layout, top = read(gds)
    box = top.dbbox()

    # the view reads the file again itself
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.max_hier()
    view.load_layer_props(layer_properties())
    for entry in view.each_layer():
        entry.visible = (entry.source_layer, entry.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")

    # scale bar under the cell, about a fifth of its width
    step = 10 ** int(f"{box.width() / 5:e}".split("e")[1])
    length = max(step, round(box.width() / 5 / step) * step)
    margin = 0.04 * max(box.width(), box.height())
    y = box.bottom - margin
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, y)
    ruler.p2 = db.DPoint(box.left + length, y)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:g} um"
    view.insert_annotation(ruler)

    frame = box.enlarged(margin, margin) + db.DPoint(box.left, y - margin)
    height = min(MAX_HEIGHT, max(200, round(WIDTH * frame.height() / frame.width())))
    view.zoom_box(frame)
    try:
        view.save_image_with_options(png, WIDTH, height, 0, 0, 0, frame, False)
    except RuntimeError as error:
        fail(f"cannot write {png}: {error}")

    size = os.path.getsize(png)
    print(f"{png}: {top.name}, {box.width():.2f} x {box.height():.2f} um, "
          f"{WIDTH} x {height} px, {size // 1024} kB, scale bar {length:g} um")


def main(arguments):
    if len(arguments) != 3:
        print("usage: layout_png.py GDS PNG", file=sys.stderr)
        return 2
    render(arguments[1], arguments[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
