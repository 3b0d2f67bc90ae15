"""Bias leaf, with the pfet mirror under the four output decaps and the nfets and resistors beside it."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from prims import (Box, Drawing, bar_tie, cut_array, mim, mos_row, nwell_around, res_high_po, resistor_marks,
                   tap_ring, tap_strip, via)

# pfet mirror rows of 4 XMP1, 8 XMP2 and 16 XMP3 fingers, symmetric about the middle of the row.
# XMP2's 47 fingers leave the top row with 7.
MIRROR_DRAIN = {1: "pgate", 2: "vbias2", 3: "ref1"}
MIRROR_PATTERN = [3, 2, 3, 3, 1, 3, 2, 2, 3, 1, 3, 3, 2, 3]
MIRROR_ODD = [3, 2, 3, 3, 1, 3, 2, 3, 1, 3, 3, 2, 3]
MIRROR_L = 4.0
MIRROR_W = 5.0
SHARED_GAP = 1.05      # diffusion gap where two rows share their bars
ROW_GAP = 1.8          # diffusion gap where the bars of two rows must stay apart
TAP_GAP = 2.5          # diffusion gap that holds an n-tap across the well

# nfet rows
SHORT_L = 0.15
SHORT_W = 5.0
STRIP_GAP = 1.0

# met2 tracks over a 5 um row, bottom up
TRACK_H = 0.5
TRACK_PITCH = 0.85
TRACK_FIRST = 0.555

# resistor columns
RES_GAP = 1.2
RES_STACK = 0.45       # poly gap between two resistors in one column
HEAD = 2.2

# decaps
CAP = 30.0
CAP_PITCH = 31.6
STRAP_H = 0.6
STRAP_PITCH = 1.1


def track(d, rows, net, bottom, left, right):
    """A met2 track with via1 onto every column of net that it crosses."""
    bus = d.rect("met2", Box(left, bottom, right, bottom + TRACK_H))
    for row in rows:
        for column_net, metal in row.columns:
            if column_net == net and metal.left >= left and metal.right <= right:
                spot = Box(metal.left, bus.bottom, metal.right, bus.top)
                cut_array(d, "via", spot, 0.15, 0.17, margin=0.055)
    return bus


def column_spot(row, index, bottom, top):
    metal = row.columns[index][1]
    return Box(metal.left, bottom, metal.right, top)


def past(row, index, side):
    """Where a track ends, just past one column's metal."""
    metal = row.columns[index][1]
    return metal.left - 0.2 if side == "left" else metal.right + 0.2


def mirror_row(pattern, odd):
    columns = ["vdd", "vdd"]
    for device in pattern:
        columns += [MIRROR_DRAIN[device], "vdd"]
    gates = ["vdd#left"] + ["pgate"] * (2 * len(pattern))
    if odd:
        # the 47th XMP2 finger ends the row on a vbias2 column, with a vbias2 dummy
        columns += ["vbias2", "vbias2"]
        gates += ["pgate", "vbias2#right"]
    else:
        columns += ["vdd"]
        gates += ["vdd#right"]
    return gates, columns


def draw():
    d = Drawing("lna_bias")

    # pfet mirror rows
    plan = [("below", 0.0)]
    for k in range(1, 6):
        side, y = plan[-1]
        gap = {3: TAP_GAP, 5: ROW_GAP}.get(k, SHARED_GAP)
        plan.append(("above" if side == "below" else "below", y + MIRROR_W + gap))
    mirror = []
    for k, (side, y) in enumerate(plan):
        gates, columns = mirror_row(MIRROR_ODD if k == 5 else MIRROR_PATTERN, k == 5)
        dummies = sorted({g for g in gates if "#" in g})
        below = ["pgate"] if side == "below" else dummies
        row = mos_row(d, 0.0, y, MIRROR_W, MIRROR_L, gates, columns, kind="p", lvt=True,
                      buses={"below": below, "order": ["vdd", "pgate", "vbias2", "ref1"]},
                      bus_height=0.6, bus_space=0.4)
        for name in dummies:
            index = 0 if name.endswith("left") else len(columns) - 1
            bar_tie(d, row, index, row.bars[name])
        for index, (net, _) in enumerate(row.columns):
            if net == "pgate":
                bar_tie(d, row, index, row.bars["pgate"])
        mirror.append(row)
    outline = mirror[0].outline
    for row in mirror[1:]:
        outline = outline.join(row.outline)
    well = nwell_around(d, outline.grow(0.3))
    well_edge = well.right + 0.18

    # the middle rows are over 15 um from the ring, so an n-tap crosses the well between rows 2 and 3
    middle = mirror[2].diff.top + TAP_GAP / 2
    tap_strip(d, Box(well.left + 0.41, middle - 0.205, well.right - 0.41, middle + 0.205), "n")

    # mirror sources to the well ring, drains to three met1 risers beside the well
    risers = {}
    for k, net in enumerate(["vbias2", "ref1", "pgate"]):
        left = well_edge + 0.6 + 1.1 * k
        buses = [row.buses[net] for row in mirror]
        risers[net] = d.rect("met1", Box(left, min(bus.bottom for bus in buses), left + 0.5,
                                         max(bus.top for bus in buses)))
    for row in mirror:
        source = row.buses["vdd"]
        d.rect("met2", Box(well.left, source.bottom, source.left + 0.1, source.top))
        via(d, Box(well.left, source.bottom, well.left + 0.41, source.top), "met1", "met2")
        for net, riser in risers.items():
            bus = row.buses[net]
            d.rect("met2", Box(bus.right - 0.1, bus.bottom, riser.right, bus.top))
            via(d, Box(riser.left, bus.bottom, riser.right, bus.top), "met1", "met2")

    # reference pair, common centroid: REF REF CP CP REF REF between gnd dummies
    x0 = risers["pgate"].right + 1.8
    ref = mos_row(d, x0, 0.0, 15.0, 4.0,
                  ["gnd#left"] + ["iref"] * 6 + ["gnd#right"],
                  ["gnd", "gnd", "iref", "gnd", "copy", "gnd", "iref", "gnd", "gnd"],
                  buses={"below": ["gnd#left", "gnd#right"]})
    for index in (2, 6):
        bar_tie(d, ref, index, ref.bars["iref"])
    for index, key in ((0, "gnd#left"), (1, "gnd#left"), (7, "gnd#right"), (8, "gnd#right")):
        bar_tie(d, ref, index, ref.bars[key])

    # cascodes, M1 replica, vcas diodes and M3 replica in one row of 5 um fingers.
    # The row sits where its ref1 track lies on mirror row 3's ref1 bus, which lands on the riser.
    yc = mirror[3].buses["ref1"].bottom - TRACK_FIRST - 4 * TRACK_PITCH
    strips = {}
    x = x0
    for name, gates, columns, below in [
        ("r1", ["gnd#left", "ref1", "ref1", "ref1", "ref1", "gnd#right"],
         ["gnd", "gnd", "mid1", "gnd", "mid1", "gnd", "gnd"], ["gnd#left", "gnd#right"]),
        ("c0a", ["mid1#left", "cas1", "cas1", "mid1#right"],
         ["mid1", "mid1", "ref1", "mid1", "mid1"], ["mid1#left", "mid1#right"]),
        ("cb", ["copy#left", "cas1", "cas1", "copy#right"],
         ["copy", "copy", "pgate", "copy", "copy"], ["copy#left", "copy#right"]),
        ("c0b", ["mid1#left", "cas1", "cas1", "mid1#right"],
         ["mid1", "mid1", "ref1", "mid1", "mid1"], ["mid1#left", "mid1#right"]),
        ("v", ["gnd#left", "vmid", "cas", "cas#right"],
         ["gnd", "gnd", "vmid", "cas", "cas"], ["vmid", "cas#right"]),
        ("r3", ["source3#left", "vbias2", "drain3#right"],
         ["source3", "source3", "drain3", "drain3"], ["source3#left", "drain3#right"]),
    ]:
        row = mos_row(d, x, yc, SHORT_W, SHORT_L, gates, columns, buses={"below": below})
        for key, bar in list(row.bars.items()):
            if key.endswith("#left"):
                bar_tie(d, row, 0, bar)
            elif key.endswith("#right"):
                bar_tie(d, row, len(columns) - 1, bar)
        strips[name] = row
        x = row.diff.right + STRIP_GAP
    r1, c0a, cb, c0b, vstack, r3 = (strips[k] for k in ("r1", "c0a", "cb", "c0b", "v", "r3"))
    bar_tie(d, vstack, 2, vstack.bars["vmid"])
    bar_tie(d, vstack, 3, vstack.bars["cas"])

    # resistor columns, from the left XRV1, XRCF1, XRV2 under XRB1, XRCF and XRR3 under XRD3.
    # Their foot is set so that the middle heads meet the row's tracks.
    yr = yc - 9.195
    xr = ref.diff.right + 1.9
    widths = [0.69, 0.35, 0.69, 0.35, 1.41]
    lefts = []
    for w in widths:
        lefts.append(xr)
        xr += w + RES_GAP
    body = yr + HEAD
    upper = body + 7.5 + HEAD + RES_STACK + HEAD
    upper3 = body + 6.7 + HEAD + RES_STACK + HEAD
    xrv1 = res_high_po(d, lefts[0], body, widths[0], 22.5)
    xrcf1 = res_high_po(d, lefts[1], body, widths[1], 21.0)
    xrv2 = res_high_po(d, lefts[2], body, widths[2], 7.5)
    xrb1 = res_high_po(d, lefts[2], upper, widths[2], 9.49)
    xrcf = res_high_po(d, lefts[3], body, widths[3], 21.0)
    xrr3 = res_high_po(d, lefts[4], body, widths[4], 6.7)
    xrd3 = res_high_po(d, lefts[4], upper3, widths[4], 12.0)
    resistor_marks(d, Box(lefts[0], yr, lefts[4] + widths[4], upper3 + 12.0 + HEAD))
    for head in xrv1 + xrcf1 + xrv2 + xrb1 + xrcf + xrr3 + xrd3:
        via(d, head, "li", "met1")

    # met2 tracks along the row
    tracks = [yc + TRACK_FIRST + k * TRACK_PITCH for k in range(5)]
    track(d, [r1, vstack], "gnd", tracks[0], past(r1, 0, "left"), past(vstack, 1, "right"))
    track(d, [r3], "source3", tracks[0], past(r3, 0, "left"), lefts[4] + widths[4])
    via(d, Box(lefts[4], tracks[0], lefts[4] + widths[4], tracks[0] + TRACK_H), "met1", "met2")
    track(d, [r1, c0a, c0b], "mid1", tracks[1], past(r1, 2, "left"), past(c0b, 4, "right"))
    track(d, [vstack], "cas", tracks[1], past(vstack, 3, "left"), lefts[2] + widths[2])
    via(d, Box(lefts[2], tracks[1], lefts[2] + widths[2], tracks[1] + TRACK_H), "met1", "met2")
    copy_left = x0 - 1.0
    track(d, [cb], "copy", tracks[2], copy_left, past(cb, 4, "right"))
    track(d, [cb], "pgate", tracks[3], risers["pgate"].left, past(cb, 2, "right"))
    via(d, Box(risers["pgate"].left, tracks[3], risers["pgate"].right, tracks[3] + TRACK_H), "met1", "met2")
    track(d, [r3], "drain3", tracks[3], past(r3, 2, "left"), lefts[4] + widths[4])
    via(d, Box(lefts[4], tracks[3], lefts[4] + widths[4], tracks[3] + TRACK_H), "met1", "met2")
    track(d, [c0a, c0b], "ref1", tracks[4], risers["ref1"].left, lefts[2] + widths[2])
    via(d, Box(lefts[2], tracks[4], lefts[2] + widths[2], tracks[4] + TRACK_H), "met1", "met2")

    # M1 replica gate from the ref1 track
    bar = r1.bars["ref1"]
    stub = Box(bar.cx - 0.25, tracks[4], bar.cx + 0.25, bar.top)
    d.rect("met2", stub)
    via(d, Box(stub.left, bar.bottom, stub.right, bar.top), "met1", "met2")

    # copy drain: REF array column 4 to the copy track
    copy_bus = Box(copy_left, 4.4, ref.columns[4][1].right + 0.1, 5.0)
    d.rect("met2", copy_bus)
    cut_array(d, "via", column_spot(ref, 4, copy_bus.bottom, copy_bus.top), 0.15, 0.17, margin=0.055)
    d.rect("met2", Box(copy_left, copy_bus.bottom, copy_left + 0.5, tracks[2] + TRACK_H))

    # gnd of the row through the M1 replica's dummy strip into the REF array's column 0
    metal = r1.columns[0][1]
    d.rect("met1", Box(metal.left, ref.columns[0][1].top - 0.1, metal.right, metal.bottom + 0.1))

    # cas1: the three cascode bars, then over the row to the bottom heads of XRV1, XRCF1 and XRV2
    cas1_bar = c0a.bars["cas1"].join(c0b.bars["cas1"])
    d.rect("met1", cas1_bar)
    lane = yc + 7.005
    riser_x = ref.diff.right + 0.7
    d.rect("met1", Box(cb.diff.cx - 0.2, cas1_bar.bottom, cb.diff.cx + 0.2, lane + 0.4))
    d.rect("met1", Box(cb.diff.cx - 0.2, lane, riser_x + 0.4, lane + 0.4))
    d.rect("met1", Box(riser_x, yr + 0.8, riser_x + 0.4, lane + 0.4))
    d.rect("met1", Box(riser_x, yr + 0.8, lefts[2] + widths[2], yr + 1.4))

    # cas: top of XRV2 down to the bottom of XRCF, beside the columns
    gap_left = lefts[2] + widths[2] + 0.3
    cas_top = xrv2[1]
    cas_bottom = xrcf[0]
    d.rect("met1", Box(gap_left, cas_bottom.bottom + 0.6, gap_left + 0.6, cas_top.top - 0.6))
    d.rect("met1", Box(cas_top.right - 0.05, cas_top.top - 1.2, gap_left + 0.6, cas_top.top - 0.6))
    d.rect("met1", Box(gap_left, cas_bottom.bottom + 0.6, cas_bottom.left + 0.05, cas_bottom.bottom + 1.2))

    # decaps over the mirror: vbias2, vbias1, vcas1, vcas2 from the left
    span = 3 * CAP_PITCH + CAP
    cap_x = well.cx - span / 2
    cap_y = 0.5
    caps = {}
    for k, net in enumerate(["vbias2", "vbias1", "vcas1", "vcas2"]):
        top, bottom = mim(d, cap_x + k * CAP_PITCH, cap_y, CAP, CAP)
        caps[net] = (top, bottom)
        d.pin("met4", Box(top.cx - 1.0, top.cy - 1.0, top.cx + 1.0, top.cy + 1.0), net)

    # top plates: each strap rises from its plate and runs right, the leftmost highest
    strap_y = {net: yr + 22.3 + STRAP_PITCH * (3 - k)
               for k, net in enumerate(["vbias2", "vbias1", "vcas1", "vcas2"])}
    vbias2_lane = xrd3[1].top + 0.1
    pads = {"vbias2": Box(risers["ref1"].left, vbias2_lane, risers["ref1"].left + 0.6, vbias2_lane + 0.6),
            "vcas1": Box(lefts[1] - 0.9, strap_y["vcas1"], lefts[1] - 0.3, strap_y["vcas1"] + STRAP_H),
            "vbias1": Box(lefts[2] - 0.9, strap_y["vbias1"], lefts[2] - 0.3, strap_y["vbias1"] + STRAP_H),
            "vcas2": Box(lefts[3] + widths[3] + 0.3, strap_y["vcas2"],
                         lefts[3] + widths[3] + 0.9, strap_y["vcas2"] + STRAP_H)}
    for net, (top, _) in caps.items():
        y = strap_y[net]
        tab = Box(top.right - 3.0, top.top - 0.5, top.right - 1.0, y + STRAP_H)
        d.rect("met4", tab)
        pad = pads[net]
        d.rect("met4", Box(tab.left, y, pad.right, y + STRAP_H))
        if net == "vbias2":
            d.rect("met4", Box(pad.left, y, pad.right, pad.top))
            via(d, pad, "met3", "met4")
        else:
            via(d, pad, "met1", "met4")

    # pads beside the 0.35 um heads and the 0.69 um head of XRB1
    head = xrcf1[1]
    d.rect("met1", Box(pads["vcas1"].left, pads["vcas1"].bottom, head.left + 0.05, pads["vcas1"].top))
    head = xrb1[1]
    d.rect("met1", Box(pads["vbias1"].left, pads["vbias1"].bottom, head.left + 0.05, pads["vbias1"].top))
    head = xrcf[1]
    d.rect("met1", Box(head.right - 0.05, pads["vcas2"].bottom, pads["vcas2"].right, head.bottom + 0.6))

    # vbias2: riser up to a met3 lane, which lands on the top of XRD3 and on the M3 replica's gate
    riser = risers["vbias2"]
    d.rect("met1", Box(riser.left, riser.top - 0.1, riser.right, vbias2_lane + 0.6))
    via(d, Box(riser.left, vbias2_lane, riser.right, vbias2_lane + 0.6), "met1", "met3")
    head = xrd3[1]
    d.rect("met3", Box(riser.left, vbias2_lane, head.right, vbias2_lane + 0.6))
    stack = Box(head.left, head.top - 0.6, head.right, head.top)
    via(d, stack, "met1", "met3")
    d.rect("met3", Box(head.left, stack.bottom, head.right, vbias2_lane + 0.6))
    bar = r3.bars["vbias2"]
    stack = Box(bar.cx - 0.3, bar.top + 0.3, bar.cx + 0.3, bar.top + 0.9)
    d.rect("met1", Box(bar.left, bar.bottom, bar.right, stack.top))
    via(d, stack, "met1", "met3")
    d.rect("met3", Box(stack.left, stack.bottom, stack.right, vbias2_lane + 0.6))

    # vdd: top of XRV1 to the well ring
    head = xrv1[1]
    stack = Box(head.left, head.top - 0.6, head.right, head.top)
    via(d, stack, "met1", "met2")
    vdd_lane = head.top - 0.1
    d.rect("met2", Box(well.right - 0.41, vdd_lane, head.right, vdd_lane + 0.5))
    via(d, Box(well.right - 0.41, vdd_lane, well.right, vdd_lane + 0.5), "met1", "met2")

    # p-tap between the REF array and the short row, crossed by the gnd strip above
    middle = (ref.outline.top + yc - 0.7) / 2
    tap_strip(d, Box(x0 - 0.45, middle - 0.205, ref.diff.right, middle + 0.205), "p")

    # substrate ring, with the REF sources, XRR3 and the decaps' bottom plates on it
    ground = tap_ring(d, d.bbox().grow(1.0))
    floor = ground.bottom + 0.41
    for net, metal in ref.columns:
        if net == "gnd":
            d.rect("met1", Box(metal.left, ground.bottom, metal.right, metal.bottom + 0.1))
    head = xrr3[0]
    d.rect("met1", Box(head.left, ground.bottom, head.right, head.bottom + 0.1))
    for top, bottom in caps.values():
        tab = Box(bottom.cx - 1.0, ground.bottom, bottom.cx + 1.0, bottom.bottom + 0.1)
        d.rect("met3", tab)
        via(d, Box(tab.left, ground.bottom, tab.right, floor), "met1", "met3")

    # ports
    d.pin("met1", ref.bars["iref"], "iref")
    d.pin("met1", Box(well.left, well.bottom, well.right, well.bottom + 0.41), "vdd")
    d.pin("met1", Box(ground.left, ground.bottom, ground.right, floor), "gnd")
    return d


if __name__ == "__main__":
    drawing = draw()
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_bias.gds")
