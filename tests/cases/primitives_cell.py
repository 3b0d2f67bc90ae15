"""One of each device primitive, wired to its own ports, for a quick extraction."""

import pathlib
import sys
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "layout"))
from prims import (Box, Drawing, bar_tie, isolated_pwell, mim, mos_row, nwell_around, res_high_po, res_high_po_across,
                   resistor_marks, tap_ring, via)

d = Drawing("primitives")

# cascode stack with shorted end dummies
row = mos_row(d, 0, 0, 2.0, 0.15, ["s#l", "g1", "g2", "g2", "g1", "s#r"], ["s", "s", "m", "d", "m", "s", "s"],
              buses={"below": ["g1"], "order": ["s", "m", "d"]}, bus_height=0.4, bus_space=0.2)
for key, column in (("s#l", 0), ("s#r", 6)):
    bar_tie(d, row, column, row.bars[key])
d.pin("met2", Box(row.buses["s"].left, row.buses["s"].bottom, row.buses["s"].left + 0.5, row.buses["s"].top), "s")
d.pin("met2", Box(row.buses["d"].right - 0.5, row.buses["d"].bottom, row.buses["d"].right, row.buses["d"].top), "d")
d.pin("met1", row.bars["g1"], "g1")
d.pin("met1", row.bars["g2"], "g2")

# the same stack with the lower gate contacted at both ends, its heads strapped round the row end
row = mos_row(d, 24, 0, 2.0, 0.15, ["s#l"] + ["g4", "g5", "g5", "g4"] * 2 + ["s#r"],
              ["s2", "s2"] + ["m2", "d2", "m2", "s2"] * 2 + ["s2"],
              buses={"below": ["g4"], "order": ["s2", "m2", "d2"]}, bus_height=0.4, bus_space=0.2, heads={"g4": 3})
for key, column in (("s#l", 0), ("s#r", 10)):
    bar_tie(d, row, column, row.bars[key])
strap, bar = row.heads["g4"], row.bars["g4"]
via(d, strap, "met1", "met2")
lane = Box(row.diff.left - 1.2, bar.bottom, row.diff.left - 0.45, strap.top)
d.rect("met2", lane)
d.rect("met2", Box(lane.left, strap.bottom, strap.left + 0.2, strap.top))
d.rect("met1", Box(lane.left, bar.bottom, bar.left + 0.2, bar.top))
via(d, Box(lane.left, bar.bottom, lane.right, bar.top), "met1", "met2")
d.pin("met2", Box(row.buses["s2"].left, row.buses["s2"].bottom, row.buses["s2"].left + 0.5, row.buses["s2"].top), "s2")
d.pin("met2", Box(row.buses["d2"].right - 0.5, row.buses["d2"].bottom, row.buses["d2"].right, row.buses["d2"].top), "d2")
d.pin("met1", bar, "g4")
d.pin("met1", row.bars["g5"], "g5")

# pfet_lvt in its n-well
prow = mos_row(d, 0, 5, 1.5, 0.35, ["g3", "g3"], ["vdd", "o", "vdd"], kind="p", lvt=True,
               buses={"order": ["vdd", "o"]}, bus_height=0.4, bus_space=0.2)
ring = nwell_around(d, prow.outline.grow(0.3))
d.pin("met1", prow.bars["g3"], "g3")
d.pin("met2", prow.buses["o"], "o")
d.rect("met1", Box(ring.left, prow.buses["vdd"].bottom, ring.left + 0.41, prow.buses["vdd"].top))
via(d, Box(ring.left, prow.buses["vdd"].bottom, ring.left + 0.41, prow.buses["vdd"].top), "met1", "met2")
d.rect("met2", Box(ring.left, prow.buses["vdd"].bottom, prow.buses["vdd"].left + 0.1, prow.buses["vdd"].top))
d.pin("met1", Box(ring.left, ring.bottom, ring.right, ring.bottom + 0.41), "vdd")

# diode-connected nfet_lvt in an isolated p-well
crow = mos_row(d, 12, 0, 1.5, 0.15, ["o2", "o2"], ["c", "o2", "c"], kind="n", lvt=True,
               buses={"order": ["c"]}, bus_height=0.4, bus_space=0.2)
bar_tie(d, crow, 1, crow.bars["o2"])
ptap, ntap, outer = isolated_pwell(d, crow.outline.grow(0.3))
d.pin("met1", crow.bars["o2"], "o2")
bus = crow.buses["c"]
via(d, Box(ptap.left, bus.bottom, ptap.left + 0.41, bus.top), "met1", "met2")
d.rect("met2", Box(ntap.left, bus.bottom, bus.left + 0.1, bus.top))
via(d, Box(ntap.left, bus.bottom, ntap.left + 0.41, bus.top), "met1", "met2")
d.pin("met1", Box(ntap.left, ntap.bottom, ntap.right, ntap.bottom + 0.41), "c")

# two poly resistors
heads = res_high_po(d, 0, 12, 0.35, 5.0)
heads2 = res_high_po(d, 2, 12, 5.73, 3.95)
resistor_marks(d, Box(0, 12 - 2.2, 7.73, 12 + 5 + 2.2))
for head, net in zip(heads + heads2, ["r1a", "r1b", "r2a", "r2b"]):
    via(d, head, "li", "met1")
    d.pin("met1", head, net)

# a horizontal one
heads3 = res_high_po_across(d, 2.2, 24.0, 0.35, 4.0)
resistor_marks(d, Box(0, 24.0, 8.4, 24.35))
for head, net in zip(heads3, ["r3a", "r3b"]):
    via(d, head, "li", "met1")
    d.pin("met1", head, net)

# MIM unit
top, bottom = mim(d, 12, 12, 10, 10)
d.pin("met4", Box(top.left, top.bottom, top.left + 2, top.bottom + 2), "t")
d.pin("met3", Box(bottom.left, bottom.bottom, bottom.left + 0.5, bottom.bottom + 0.5), "b")

# substrate ring
ground = tap_ring(d, d.bbox().grow(1.5))
d.pin("met1", Box(ground.left, ground.bottom, ground.right, ground.bottom + 0.41), "gnd")
d.write(sys.argv[1])
