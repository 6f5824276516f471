# Prints the bounding box of a GDS's top cell in um, with the layers that Magic grows on writing it
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: gds_bbox.py CELL.gds")
layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"gds_bbox.py: {sys.argv[1]} has {len(tops)} top cells")
box = tops[0].dbbox()
if box.empty():
    sys.exit(f"gds_bbox.py: {sys.argv[1]} is empty")
print(f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
