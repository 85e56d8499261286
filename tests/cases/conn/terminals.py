"""KLayout script for tests/test_conn.py: the terminal strips of npn13G2 of 4 and 8 emitters as the kit draws them."""

import json

import klayout.db as db

# klayout -rd sets out, the JSON file written
layout = db.Layout()
layout.dbu = 0.001
found = {}
for nx in (4, 8):
    cell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    boxes = []
    # the collector and base pins on Metal1, and the emitter's Metal2, which is the PCell's only Metal2
    for metal, layer, datatype in (("Metal1", 8, 2), ("Metal2", 10, 0)):
        for shape in cell.begin_shapes_rec(layout.layer(layer, datatype)):
            box = shape.shape().dbbox().transformed(shape.dtrans())
            boxes.append([metal, box.left, box.right, box.bottom, box.top])
    found[nx] = boxes
with open(out, "w") as handle:
    json.dump(found, handle)
