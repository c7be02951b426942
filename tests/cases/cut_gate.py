#!/usr/bin/env python3
import argparse
import sys

import klayout.db as db

POLY = (66, 20)


def cut(src, dst, top, x1, y1, x2, y2):
    """Copies the cell top from the GDS file src to dst with the poly in the box (um) removed.
    Returns the poly area removed (um2)."""
    ly = db.Layout()
    ly.read(str(src))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{src} has no cell {top}")
    cell.flatten(-1, True)
    shapes = cell.shapes(ly.layer(*POLY))
    poly = db.Region(shapes).merged()
    box = db.Region(db.DBox(x1, y1, x2, y2).to_itype(ly.dbu))
    removed = (poly & box).area() * ly.dbu ** 2

    # A box that misses the poly would leave the cell as drawn: no case at all.
    if removed <= 0:
        raise ValueError(f"no poly of {top} in the box ({x1}, {y1}) to ({x2}, {y2}) um")
    shapes.clear()
    shapes.insert(poly - box)
    ly.write(str(dst))
    return removed


def main(argv):
    ap = argparse.ArgumentParser(description="Removes the poly in a box from a cell's GDS.")
    ap.add_argument("src", help="the built cell, NAME.gds")
    ap.add_argument("dst", help="the case to write")
    ap.add_argument("top", help="top cell name")
    ap.add_argument("box", nargs=4, type=float, metavar="UM", help="x1 y1 x2 y2")
    args = ap.parse_args(argv)
    try:
        cut(args.src, args.dst, args.top, *args.box)
    except (ValueError, RuntimeError) as e:
        print(f"cut_gate: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
