import sys

import klayout.db as db

# writes a one-cell GDS from lines of "layer datatype x1 y1 x2 y2" in um
shapes, gds = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
for line in open(shapes):
    fields = line.split()
    if not fields:
        continue
    layer, datatype = int(fields[0]), int(fields[1])
    box = db.DBox(*[float(value) for value in fields[2:6]])
    top.shapes(layout.layer(layer, datatype)).insert(box)
layout.write(gds)
