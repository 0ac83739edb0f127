"""Add EXTBlock over every rppd of a GDS written by Magic."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
RES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_NM = 180

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly_layer = layout.layer(*GATPOLY)
res_layer = layout.layer(*RES)
block_layer = layout.layer(*EXTBLOCK)
added = 0

# Cover each resistor body and its heads
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(res_layer))
    poly = db.Region(cell.shapes(poly_layer))
    for body in bodies.each():
        heads = poly.interacting(db.Region(body).sized(5))
        box = body.bbox()
        for head in heads.each():
            box = box + head.bbox()
        cell.shapes(block_layer).insert(box.enlarged(ENCLOSURE_NM, ENCLOSURE_NM))
        added += 1

layout.write(path)
print(f"extblock: {added} resistors covered in {path}")
