# A drawn cell in the kit's layer colours, rendered by make plots (usage: layout.py GDS PNG); the top cell is named as the GDS.
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
SCALE_UM = 50

# Only drawn layers are shown, because contacts, vias and markers turn to noise at 0.4 um a pixel.
SHOWN = {
    (31, 0),  # NWell
    (1, 0),  # Activ
    (5, 0),  # GatPoly
    (128, 0),  # PolyRes
    (8, 0),  # Metal1
    (10, 0),  # Metal2
    (30, 0),  # Metal3
    (50, 0),  # Metal4
    (67, 0),  # Metal5
    (126, 0),  # TopMetal1
    (36, 0),  # MIM
    (189, 4),  # prBoundary
}


def main(gds, png):
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(lyp):
        print(f"layout.py: no layer properties at {lyp} (is PDK_ROOT set?)", file=sys.stderr)
        return 1
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        print(f"layout.py: {gds} is missing or empty", file=sys.stderr)
        return 1

    name = os.path.splitext(os.path.basename(gds))[0]
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(name)
    if top is None or top.bbox().empty():
        print(f"layout.py: no drawn cell {name} in {gds}", file=sys.stderr)
        return 1
    box = top.dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.active_cellview().cell = top
    view.load_layer_props(lyp)
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    # scale bar
    margin = 0.06 * box.height()
    y = box.bottom - margin
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, y)
    ruler.p2 = db.DPoint(box.left + SCALE_UM, y)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{SCALE_UM} um"
    view.insert_annotation(ruler)

    # cell size
    caption = lay.Annotation()
    caption.p1 = caption.p2 = db.DPoint(box.left + 1.4 * SCALE_UM, y)
    caption.style = lay.Annotation.StyleLine
    caption.fmt = f"{name}, {box.width():g} x {box.height():g} um"
    view.insert_annotation(caption)

    target = db.DBox(box.left - margin, box.bottom - 3 * margin, box.right + margin, box.top + margin)
    height = round(WIDTH * target.height() / target.width())
    view.save_image_with_options(png, WIDTH, height, 0, 2, 0, target, False)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: layout.py GDS PNG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
