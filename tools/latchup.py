"""Latch-up spacing of a layout: every part of N+ Activ in the PWell within 20 um of a
substrate tie (P+ Activ in the PWell), which is the kit's rule LU.b as its text states it.

The kit's deck flags only an N+ Activ shape that no sized tie touches at all, so a long
diffusion with one end near a tie passes there. Here each part is measured, and the
parts out of reach are printed with their boxes. Exit 1 when there are any.

    klayout -zz -rd gds=build/layout/jwl_core.gds -r tools/latchup.py
"""
import math

import pya

REACH = 20.0
SIDES = 256

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()


def drawn(layer, datatype):
    return pya.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


activ, psd, nsd_block, nwell, pwell_block = drawn(1, 0), drawn(14, 0), drawn(7, 21), drawn(31, 0), drawn(46, 21)
pwell = pya.Region(top.bbox()) - pwell_block - nwell
nactiv = (activ - (psd + nsd_block)) & pwell
ties = activ & psd & pwell
if nactiv.is_empty() or ties.is_empty():
    raise RuntimeError(f"{gds}: no N+ Activ or no substrate tie in the PWell, so nothing can be measured")

# vertices truncated toward the centre, so that the polygon lies inside the circle and no part
# is ever taken nearer than it is
radius = REACH / layout.dbu
circle = pya.Polygon([pya.Point(int(radius * math.cos(2 * math.pi * k / SIDES)), int(radius * math.sin(2 * math.pi * k / SIDES)))
                      for k in range(SIDES)])
reach = pya.Region()
for tie in ties.each():
    reach.insert(tie.minkowski_sum(circle, False))
far = nactiv - reach.merged()

print(f"latch-up spacing of {top.name}: {nactiv.count()} N+ Activ shapes, {ties.count()} substrate ties, "
      f"{far.count()} parts farther than {REACH:g} um from a tie")
for part in far.each():
    box = part.bbox().to_dtype(layout.dbu)
    print(f"  far part at ({box.center().x:.3f}, {box.center().y:.3f}), box {box}")
if not far.is_empty():
    raise SystemExit(1)
