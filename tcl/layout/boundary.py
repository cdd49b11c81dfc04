# prBoundary writer
#
# Magic's IHP technology has no layer for the cell boundary, so this adds
# prBoundary (189/4) over the cell's FIXED_BBOX, read from the LEF SIZE.
#
#   $PYTHON_EXE tcl/layout/boundary.py CELL.gds CELL.lef

import re
import sys

import klayout.db as db

# Read the inputs
gds_path, lef_path = sys.argv[1], sys.argv[2]
size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", open(lef_path).read())
if not size:
    sys.exit(f"boundary: no SIZE in {lef_path}")
width, height = float(size.group(1)), float(size.group(2))

layout = db.Layout()
layout.read(gds_path)
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"boundary: {gds_path} has {len(tops)} top cells")

# Draw the boundary box
layer = layout.layer(189, 4)
top = tops[0]
top.shapes(layer).clear()
top.shapes(layer).insert(db.DBox(0, 0, width, height))
layout.write(gds_path)
print(f"boundary: {top.name} {width} x {height} um")
