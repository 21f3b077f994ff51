"""Mend the resistors in Magic's GDS: EXTBlock over every salicide block, nSD over the
poly of each rhigh listed in rhigh.txt, and the short gap that Magic leaves between a
bent rhigh's last segment and its far contact head."""
import sys

import klayout.db as db

gds, boxes = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
dbu = layout.dbu


def region(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, 0)))


psd = region(14)

bodies = db.Region()
with open(boxes) as f:
    for line in f:
        x1, y1, x2, y2 = (float(v) for v in line.split())
        bodies.insert(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
# a head within 0.3 um of the body's end gets the gap filled on GatPoly, and the
# salicide block kept 0.2 um off its contacts
body = region(128)
heads = (region(5) & bodies).not_interacting(body)
for head in heads.each():
    box = head.bbox()
    near = body & db.Region(box.enlarged(0, round(0.3 / dbu)))
    for piece in near.each():
        end = piece.bbox()
        y1, y2 = (end.top, box.bottom) if end.top <= box.bottom else (box.top, end.bottom)
        top.shapes(layout.layer(5, 0)).insert(db.Box(box.left, y1, box.right, y2))

sal = layout.layer(28, 0)
salblock = region(28) - region(6).sized(round(0.2 / dbu))
salblock = salblock.sized(-round(0.21 / dbu)).sized(round(0.21 / dbu))
top.shapes(sal).clear()
for cell in layout.each_cell():
    cell.shapes(sal).clear()
top.shapes(sal).insert(salblock)
top.shapes(layout.layer(111, 0)).insert(salblock)
poly = (region(5) + region(128)) & bodies
top.shapes(layout.layer(7, 0)).insert(poly.sized(round(0.18 / dbu)))
implant = psd + poly.sized(round(0.18 / dbu))
implant = implant.sized(round(0.155 / dbu)).sized(-round(0.155 / dbu))
top.shapes(layout.layer(14, 0)).insert((implant - psd) & bodies.sized(round(1 / dbu)))
layout.write(gds)
