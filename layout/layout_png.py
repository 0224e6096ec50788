"""Draw the drawn blocks as PNG pictures for the layout notes.

With one GDS the cell is drawn alone. With --floorplan every drawn block is placed at its
floorplan origin from doc/layout.rst, so the picture shows the macro as its wire loads assume.
"""
import argparse
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# FLOORPLAN
# origin of each block in the macro, in um
FLOORPLAN = {
    "rx_core": (0.0, 0.0),
    "corefilter": (17.0, -48.0),
    "postamp": (0.5, 75.4),
    "preamp": (45.0, 75.4),
    "strongarm": (93.0, 98.0),
    "loadsup": (-104.5, -35.5),
}

# LAYER COLOURS
# GDS layer/datatype: colour, dither pattern (0 solid, 1 hollow, others hatched)
LAYERS = {
    (64, 20): (0xd8d8d8, 0),   # nwell
    (65, 20): (0x33aa33, 0),   # diffusion
    (65, 44): (0x33aa33, 0),   # tap
    (66, 20): (0xdd2222, 0),   # poly
    (67, 20): (0xaa66cc, 2),   # local interconnect
    (68, 20): (0x2255ee, 2),   # metal1
    (69, 20): (0xff9900, 3),   # metal2
    (70, 20): (0x00aaaa, 4),   # metal3
    (71, 20): (0x999900, 5),   # metal4
    (89, 44): (0x666600, 1),   # MIM capacitor
}


def floorplan(gds_files, out_gds):
    """One layout with every block placed at its origin, written to out_gds."""
    top_layout = db.Layout()
    top_layout.dbu = 0.001
    top = top_layout.create_cell("mazlit_floorplan")
    for path in gds_files:
        name = Path(path).stem
        if name not in FLOORPLAN:
            raise SystemExit(f"layout_png: {name} has no place in the floorplan")
        block = db.Layout()
        block.read(str(path))
        source = block.top_cell()
        if source is None or source.name != name:
            raise SystemExit(f"layout_png: {path} does not hold the one top cell {name}")
        target = top_layout.create_cell(name)
        target.copy_tree(source)
        x, y = FLOORPLAN[name]
        top.insert(db.CellInstArray(target.cell_index(), db.DTrans(x, y).to_itype(top_layout.dbu)))
    missing = set(FLOORPLAN) - {Path(path).stem for path in gds_files}
    if missing:
        raise SystemExit(f"layout_png: no GDS given for {', '.join(sorted(missing))}")
    top_layout.write(str(out_gds))


def draw(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current()
        key = (props.source_layer, props.source_datatype)
        if key in LAYERS:
            colour, dither = LAYERS[key]
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = dither
            props.visible = True
        else:
            props.visible = False
        view.set_layer_properties(entry, props)
        entry.next()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--floorplan", action="store_true")
    args = parser.parse_args()
    for path in args.gds:
        if not Path(path).is_file():
            raise SystemExit(f"layout_png: no GDS at {path}")
    if args.floorplan:
        placed = Path(args.png).with_suffix(".gds")
        placed = Path("build/layout") / placed.name
        floorplan(args.gds, placed)
        draw(placed, args.png, 1000, 1000)
    elif len(args.gds) == 1:
        draw(args.gds[0], args.png, 1200, 820)
    else:
        raise SystemExit("layout_png: give one GDS, or every block with --floorplan")


if __name__ == "__main__":
    main()
