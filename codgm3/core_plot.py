"""Plot of the drawn DMGTR core from its GDS."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

# SKY130 GDS layer, datatype, fill colour, frame colour and dither pattern index, bottom layer first
LAYERS = [
    ((64, 20), 0xD8E8C8, 0x90B070, 0),    # nwell
    ((65, 20), 0x40A040, 0x207020, 0),    # diffusion
    ((66, 20), 0xD03030, 0xA01010, 0),    # poly
    ((66, 13), 0xB07020, 0x805010, 0),    # poly resistor marker
    ((67, 20), 0xA060C0, 0x704090, 5),    # local interconnect
    ((68, 20), 0x3070D0, 0x1050A0, 5),    # metal1
    ((69, 20), 0xD060A0, 0xA04070, 9),    # metal2
    ((70, 20), 0x30B0B0, 0x208080, 9),    # metal3
    ((71, 20), 0xE0A020, 0xB07010, 13),   # metal4
    ((89, 44), 0x505050, 0x202020, 2),    # MIM top plate
]


def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/core/dmgtr.gds")
    parser.add_argument("out", nargs="?", default="doc/plots/dmgtr_core.png")
    parser.add_argument("--cell", default="dmgtr")
    parser.add_argument("--width", type=int, default=1400, help="image width in pixels")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="part to show, in um (default: the whole cell)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    gds = Path(args.gds)
    if not gds.is_file():
        print(f"error: {gds} not found; build the core first", file=sys.stderr)
        return 1

    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        print(f"error: no cell {args.cell} in {gds}", file=sys.stderr)
        return 1
    view.select_cell(cell.cell_index(), index)

    view.clear_layers()
    for (number, datatype), fill, frame, dither in LAYERS:
        node = klay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = dither
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    if args.window:
        x1, y1, x2, y2 = args.window
        box = kdb.DBox(x1, y1, x2, y2)
    else:
        box = cell.dbbox().enlarged(5, 5)
    # room under the drawing for the scale bar
    drawn_bottom = box.bottom
    box = kdb.DBox(box.left, box.bottom - box.height() * 0.06, box.right, box.top)
    height = max(1, int(args.width * box.height() / box.width()))
    view.zoom_box(box)

    # scale bar in the lower left corner, a round length near a fifth of the width
    length = 10 ** int(f"{box.width() / 5:e}".split("e")[1])
    for step in (5, 2):
        if step * length <= box.width() / 5:
            length *= step
            break
    left = box.left + box.width() * 0.02
    bottom = box.bottom + (drawn_bottom - box.bottom) * 0.3
    bar = kdb.DBox(left, bottom, left + length, bottom + box.height() * 0.006)
    marker = klay.Marker(view)
    marker.set(bar)
    marker.color = 0x000000
    marker.line_width = 2
    marker.dither_pattern = 0
    text = klay.Marker(view)
    text.set(kdb.DText(f"{length:g} um", bar.right + box.width() * 0.01, bar.bottom))
    text.color = 0x000000

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), args.width, height)
    print(f"{out}: {box.width():.1f} x {box.height():.1f} um, scale bar {length:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
