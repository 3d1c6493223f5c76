#!/usr/bin/env python3
"""Resistor marker for Magic's stream"""

import sys

import klayout.db as db

POLY_RESISTOR = (128, 0)
P_IMPLANT = (14, 0)
EXTRACTION_BLOCK = (111, 0)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: mark_resistors.py LAYOUT.gds")
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    body = layout.find_layer(*POLY_RESISTOR)
    implant = layout.find_layer(*P_IMPLANT)
    if body is None or implant is None:
        sys.exit(f"{path}: no rppd body or implant found")
    block = layout.layer(*EXTRACTION_BLOCK)

    # Cover each resistor cell's implant, which holds its body and both heads
    marked = 0
    for cell in layout.each_cell():
        if db.Region(cell.shapes(body)).is_empty():
            continue
        region = db.Region(cell.shapes(implant)).merged()
        if region.is_empty():
            sys.exit(f"{path}: resistor cell {cell.name} has no implant")
        cell.shapes(block).insert(region)
        marked += 1
        print(f"marked resistor cell {cell.name}")
    if marked == 0:
        sys.exit(f"{path}: no resistor cell to mark")
    layout.write(path)


if __name__ == "__main__":
    main()
