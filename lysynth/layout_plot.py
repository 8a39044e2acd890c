import argparse
import os
import struct
import sys
import zlib

GENERATOR = "python3 -m lysynth.layout_plot"

# name, layer, datatype, colour, stipple index (0 solid, 1 hollow, 2 dotted, 5 and 9 hatched)
LAYERS = [
    ("nwell", 64, 20, "#b8b8b8", 1),
    ("diff", 65, 20, "#3cb043", 2),
    ("tap", 65, 44, "#1e6e2a", 2),
    ("poly", 66, 20, "#d62728", 2),
    ("polyres", 66, 13, "#ff7f0e", 1),
    ("li", 67, 20, "#9467bd", 5),
    ("met1", 68, 20, "#1f77b4", 9),
    ("met2", 69, 20, "#e377c2", 5),
    ("met3", 70, 20, "#17becf", 9),
    ("met4", 71, 20, "#8c564b", 5),
    ("capm", 89, 44, "#bcbd22", 1),
    ("met2 pin", 69, 16, "#000000", 1),
    ("met2 label", 69, 5, "#000000", 1),
]

# the net labels stand 0.8 um apart in the channel and would print over each other, so only
# the port labels are drawn
HIDDEN = {(69, 5)}
PORT_LABELS = [(69, 16)]
CHARACTER_PIXELS = 8


class PlotError(Exception):
    pass


def top_cell(layout, path):
    tops = layout.top_cells()
    if not tops:
        raise PlotError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise PlotError(f"{path} has {len(tops)} top cells ({names}), expected exactly one")
    return tops[0]


def render(path, out, width, height):
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as error:
        raise PlotError(f"{sys.executable} has no klayout module, run this with $PYTHON_EXE") from error

    if not os.path.isfile(path):
        raise PlotError(f"no such GDS file: {path}")

    # editable, so that labels of the loaded copy can be moved
    view = lay.LayoutView(True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "0")
    view.set_config("cell-box-visible", "false")
    try:
        index = view.load_layout(path, False)
    except RuntimeError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    cellview = view.cellview(index)
    top = top_cell(cellview.layout(), path)
    cellview.cell = top

    # drawing layers only, bottom to top
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerProperties()
        props.name = name
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = stipple
        props.width = 1
        props.visible = (layer, datatype) not in HIDDEN
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    spread_labels(cellview, width, height)
    try:
        view.save_image_with_options(out, width, height, 1, 1, 1, db.DBox(), False)
    except RuntimeError as error:
        raise PlotError(f"cannot write {out}: {error}") from error
    return top.name


def spread_labels(cellview, width, height):
    import klayout.db as db

    # a port label that would run into its right neighbour ends at its anchor instead
    layout = cellview.layout()
    box = cellview.cell.dbbox()
    um_per_pixel = 1.1 * max(box.width() / width, box.height() / height)
    labels = []
    for layer, datatype in PORT_LABELS:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            labels += [shape for shape in cellview.cell.shapes(index).each() if shape.is_text()]
    labels.sort(key=lambda shape: shape.text_dpos.x)
    for left, right in zip(labels, labels[1:]):
        span = right.text_dpos - left.text_dpos
        reach = len(left.text_string) * CHARACTER_PIXELS * um_per_pixel
        if span.x < reach and abs(span.y) < 2 * CHARACTER_PIXELS * um_per_pixel:
            left.text_halign = db.HAlign.HAlignRight.to_i()


def png_text_chunk(keyword, text):
    data = keyword.encode("latin-1") + b"\0" + text.encode("latin-1")
    kind = b"tEXt"
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


def tag_png(path, entries):
    with open(path, "rb") as handle:
        image = handle.read()
    signature = b"\x89PNG\r\n\x1a\n"
    if not image.startswith(signature) or image[12:16] != b"IHDR":
        raise PlotError(f"{path} is not a PNG written by KLayout")

    # text goes straight after the header chunk
    header_end = 8 + 12 + struct.unpack(">I", image[8:12])[0]
    chunks = b"".join(png_text_chunk(keyword, text) for keyword, text in entries)
    with open(path, "wb") as handle:
        handle.write(image[:header_end] + chunks + image[header_end:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="draw the top cell of a GDS file as a PNG")
    parser.add_argument("--gds", default="build/layout/mmd.gds")
    parser.add_argument("--out", default="doc/mmd_layout.png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=420)
    args = parser.parse_args(argv)

    try:
        top = render(args.gds, args.out, args.width, args.height)
        tag_png(args.out, [
            ("Software", GENERATOR),
            ("Description", f"generated by {GENERATOR} from {args.gds}"),
        ])
    except PlotError as error:
        print(f"layout_plot: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: cell {top}, {args.width} x {args.height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
