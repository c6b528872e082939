#!/usr/bin/env python3
"""Drawn cells side by side, for the datasheet's picture"""

import sys

import gdstk

CELLS = ("ota1", "ota2", "comparator")
GAP = 15.0


def main():
    if len(sys.argv) != len(CELLS) + 2:
        sys.exit("usage: drawn_cells.py OTA1.gds OTA2.gds COMPARATOR.gds OUTPUT.gds")
    library = gdstk.Library("drawn_cells", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("drawn_cells")

    # place the cells left to right on a common bottom edge
    x = 0.0
    for name, path in zip(CELLS, sys.argv[1:-1]):
        cell = gdstk.read_gds(path).cells
        found = [item for item in cell if item.name == name]
        if not found:
            sys.exit(f"{path}: no cell {name}")
        library.add(*cell)
        (x0, y0), (x1, y1) = found[0].bounding_box()
        top.add(gdstk.Reference(found[0], (x - x0, -y0)))
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um at x = {x:.2f} um")
        x += x1 - x0 + GAP
    library.add(top)
    library.write_gds(sys.argv[-1])
    print(f"wrote {sys.argv[-1]}")


if __name__ == "__main__":
    main()
