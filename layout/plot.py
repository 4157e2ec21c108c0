"""Draw build/layout/furlet_core.gds as doc/furlet_core_layout.png."""

import argparse
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# (layer, datatype): (fill colour, dither pattern), drawn bottom to top
LAYERS = {
    (64, 20): (0x9ec9e2, 1),   # nwell
    (65, 20): (0x3aa655, 0),   # diffusion
    (66, 20): (0xd8342c, 0),   # poly
    (67, 20): (0xa066c8, 2),   # li
    (68, 20): (0x2a5cd6, 2),   # metal1
    (69, 20): (0xe08a1e, 2),   # metal2
    (70, 20): (0x1fa3a3, 3),   # metal3
    (89, 44): (0x7a7a7a, 5),   # MIM top plate
    (71, 20): (0xc2448f, 5),   # metal4
}
LABEL_LAYER = (69, 5)
NOTE_LAYER = (255, 0)


def annotate(layout, top):
    """Copy the port labels above the block, staggered, with a leader to each pin."""
    note = layout.layer(*NOTE_LAYER)
    labels = []
    for shape in top.shapes(layout.layer(*LABEL_LAYER)).each():
        if shape.is_text():
            labels.append((shape.text_pos.x, shape.text_pos.y, shape.text_string))
    edge = top.bbox().top
    step = int(round(3.5 / layout.dbu))
    shift = int(round(2.0 / layout.dbu))
    for rank, (x, y, name) in enumerate(sorted(labels)):
        height = edge + step * (1 + rank % 5)
        top.shapes(note).insert(db.Path([db.Point(x, y), db.Point(x, height)], int(0.3 / layout.dbu)))
        anchor = db.Point(x - shift, height + int(0.5 / layout.dbu))
        text = db.Text(name, db.Trans(anchor))
        text.halign = db.HAlign.HAlignRight
        text.valign = db.VAlign.VAlignBottom
        top.shapes(note).insert(text)


def render(gds, png, width, layers=LAYERS, label=annotate, text_size=2.5, margin=4.0):
    """Draw gds with its labels added by label(layout, top), the note layer in black, into png."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(text_size))
    view.set_config("text-color", "#000000")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    label(layout, layout.top_cell())
    view.clear_layers()
    for (layer, datatype), (colour, dither) in layers.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = f"{NOTE_LAYER[0]}/{NOTE_LAYER[1]}@1"
    node.fill_color = 0x000000
    node.frame_color = 0x000000
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = view.box().enlarged(margin, margin)
    view.zoom_box(box)
    height = int(round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build/layout/furlet_core.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/furlet_core_layout.png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()
    render(args.gds, args.out, args.width)


if __name__ == "__main__":
    main()
