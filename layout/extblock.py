#!/usr/bin/env python3
# EXTBlock over rppd bodies

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Kit rules Rppd.d (enclosure of the whole poly) and EXTB.b (space), um
ENCLOSURE = 0.18
SPACE = 0.31


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add the EXTBlock layer that Magic leaves out over rppd bodies.")
    parser.add_argument("gds", help="GDS file, rewritten in place")
    options = parser.parse_args(argv)
    path = Path(options.gds)

    # Read the file and pick its top cell
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        print(f"extblock: cannot read {path}: {error}", file=sys.stderr)
        return 2
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"extblock: {path} has {len(tops)} top cells, expected one", file=sys.stderr)
        return 2
    top = tops[0]
    units = lambda microns: round(microns / layout.dbu)

    # Find rppd bodies as the kit's LVS deck does: PolyRes under pSD and SalBlock, no nSD, no Activ
    bodies = region(layout, top, POLYRES) & region(layout, top, PSD) & region(layout, top, SALBLOCK)
    bodies -= region(layout, top, NSD)
    bodies = bodies.not_interacting(region(layout, top, ACTIV))
    if bodies.is_empty():
        print(f"extblock: {path} cell {top.name} has no rppd body, nothing added")
        return 0

    # Cover each body's whole poly, heads included, and close gaps under the space rule
    poly = (region(layout, top, GATPOLY) + region(layout, top, POLYRES)).merged()
    needed = poly.interacting(bodies).sized(units(ENCLOSURE))
    half_space = units(SPACE / 2)
    needed = needed.sized(half_space).sized(-half_space).merged()

    # Add only what the existing EXTBlock does not cover
    existing = region(layout, top, EXTBLOCK)
    missing = needed - existing
    if missing.is_empty():
        print(f"extblock: {path} cell {top.name}: {bodies.count()} rppd bodies already covered, nothing added")
        return 0
    added = needed.interacting(missing)
    top.shapes(layout.layer(*EXTBLOCK)).insert(added)

    # Write beside the file, then replace it
    temporary = path.with_name(path.name + ".extblock")
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    try:
        layout.write(str(temporary), save)
        os.replace(temporary, path)
    except (RuntimeError, OSError) as error:
        print(f"extblock: cannot write {path}: {error}", file=sys.stderr)
        return 2
    for polygon in added.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"extblock: added EXTBlock {box.width():.3f} by {box.height():.3f} um at ({box.left:.3f}, {box.bottom:.3f})")
    print(f"extblock: {path} cell {top.name}: {bodies.count()} rppd bodies, {added.count()} EXTBlock shapes added")
    return 0


if __name__ == "__main__":
    sys.exit(main())
