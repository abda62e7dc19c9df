#!/usr/bin/env python3
"""Add EXTBlock over the poly resistors that Magic writes without it."""

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

# Cover each resistor's pSD, body and heads, as the kit's own cell does
for cell in layout.each_cell():
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    implant = db.Region(cell.shapes(psd)).merged().interacting(body)
    cell.shapes(extblock).insert(implant)
    print(f"extblock: {cell.name}: {implant.count()} shapes")

layout.write(path)
