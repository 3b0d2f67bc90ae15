"""Each poly region whose licons reach metal must reach one metal net, so that no gate
or head depends on the poly alone to join its contacts: poly_contacts.py GDS"""

import sys

import klayout.db as db

METALS = [(67, 20), (68, 20), (69, 20), (70, 20), (71, 20)]      # li to met4
CUTS = [(67, 44), (68, 44), (69, 44), (70, 44)]                  # mcon to via3, each between two metals

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()


def region(spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec)))


# metal alone, with no poly or diffusion to join nets
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
metals = [l2n.make_layer(layout.layer(*spec), f"metal{index}") for index, spec in enumerate(METALS)]
for index, spec in enumerate(CUTS):
    cut = l2n.make_layer(layout.layer(*spec), f"cut{index}")
    l2n.connect(cut)
    l2n.connect(metals[index], cut)
    l2n.connect(cut, metals[index + 1])
for metal in metals:
    l2n.connect(metal)
li = metals[0]
l2n.extract_netlist()

poly = (region((66, 20)) - region((66, 13))).merged()
licons = region((66, 44)) & poly
checked, split = 0, []
for polygon in poly.each():
    cuts = licons & db.Region(polygon)
    nets = set()
    for cut in cuts.each():
        net = l2n.probe_net(li, cut.bbox().center())
        if net is None:
            raise SystemExit(f"licon at {cut.bbox().center()} has no li over it")
        nets.add(net.cluster_id)
    if nets:
        checked += 1
    if len(nets) > 1:
        split.append(polygon.bbox().to_dtype(layout.dbu))
for box in split:
    print(f"poly at {box} joins contacts that metal keeps apart")
print(f"{checked} contacted poly regions, {len(split)} joined only through poly")
sys.exit(1 if split or checked == 0 else 0)
