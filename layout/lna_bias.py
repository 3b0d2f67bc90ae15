"""Bias leaf: the pfet mirror under the output decaps, the reference and replicas beside it, the mode control along the top."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from prims import (TAP, Box, Drawing, bar_tie, cut_array, mim, mos_row, nwell_around, res_high_po,
                   res_high_po_across, resistor_marks, snap, tap_ring, tap_strip, via)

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

# control band
BAND_STRIP = 40.25     # bottom of its substrate strip
NFET_TOP = 46.2        # nfet diffusions hang from here
CHANNEL_PITCH = 0.66
TRACKS = 13
RISER = 0.28           # met2 riser, as wide as a via2 pad
PIN_PITCH = 0.44       # riser to riser
PLATE_GAP = 3.0        # between bottom plates, room for a via stack with 1.2 um each side
N, P = "n", "p"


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
    columns = ["local", "local"]
    for device in pattern:
        columns += [MIRROR_DRAIN[device], "local"]
    gates = ["local#left"] + ["pgate"] * (2 * len(pattern))
    if odd:
        # the 47th XMP2 finger ends the row on a vbias2 column, with a vbias2 dummy
        columns += ["vbias2", "vbias2"]
        gates += ["pgate", "vbias2#right"]
    else:
        columns += ["local"]
        gates += ["local#right"]
    return gates, columns


# Small vias with the asymmetric enclosures, so that risers fit at the column pitch

def via1(d, x, y):
    d.rect("via", Box(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
    d.rect("met1", Box(x - 0.13, y - 0.16, x + 0.13, y + 0.16))
    d.rect("met2", Box(x - 0.13, y - 0.16, x + 0.13, y + 0.16))


def via2(d, x, y):
    d.rect("via2", Box(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    d.rect("met2", Box(x - 0.14, y - 0.185, x + 0.14, y + 0.185))
    d.rect("met3", Box(x - 0.165, y - 0.165, x + 0.165, y + 0.165))


def via3(d, x, y):
    d.rect("via3", Box(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    d.rect("met3", Box(x - 0.19, y - 0.19, x + 0.19, y + 0.19))
    d.rect("met4", Box(x - 0.165, y - 0.165, x + 0.165, y + 0.165))


def vline(d, layer, x, y0, y1, width=RISER):
    d.rect(layer, Box(x - width / 2, min(y0, y1), x + width / 2, max(y0, y1)))


def hline(d, layer, y, x0, x1, width=0.32):
    d.rect(layer, Box(min(x0, x1), y - width / 2, max(x0, x1), y + width / 2))


class Channel:
    """Met3 tracks between the band's nfet and pfet rows, packed from the left. Every source,
    drain and gate off the supplies reaches its net's track on a met2 riser at an x of its
    own, so risers never cross."""

    def __init__(self, d, bottom, top):
        self.d = d
        self.bottom, self.top = bottom, top
        self.risers = {}       # net -> [(x, y, cut)]
        self.gates = {}        # net -> [(pin x, [(strap x, bar y)])]
        self.taps = {}         # net -> [x], track reach only
        self.y = {}

    def riser(self, net, x, y, cut=True):
        self.risers.setdefault(net, []).append((x, y, cut))

    def gate(self, net, pin, straps):
        self.gates.setdefault(net, []).append((pin, straps))

    def reach(self, net, x):
        self.taps.setdefault(net, []).append(x)

    def xs(self, net):
        return ([x for x, _, _ in self.risers.get(net, [])] + [pin for pin, _ in self.gates.get(net, [])]
                + self.taps.get(net, []))

    def route(self):
        d = self.d
        nets = sorted(set(self.risers) | set(self.gates) | set(self.taps), key=lambda net: min(self.xs(net)))
        ends = []
        for net in nets:
            left, right = min(self.xs(net)), max(self.xs(net))
            for k, end in enumerate(ends):
                if end + 1.0 <= left:
                    ends[k] = right
                    break
            else:
                k = len(ends)
                ends.append(right)
            y = snap(self.bottom + k * CHANNEL_PITCH)
            if y > self.top + 0.001:
                raise ValueError(f"the channel needs more than {len(ends)} tracks")
            self.y[net] = y
            hline(d, "met3", y, left - 0.165, right + 0.165, width=0.34)
            for x, end, cut in self.risers.get(net, []):
                vline(d, "met2", x, end, y)
                via2(d, x, y)
                if cut:
                    via1(d, x, end)
            for pin, straps in self.gates.get(net, []):
                for x, bar in straps:
                    vline(d, "met1", x, bar, y)
                    hline(d, "met1", y, x - 0.13, pin)
                via1(d, pin, y)
                via2(d, pin, y)
        return self.y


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
                      buses={"below": below, "order": ["local", "pgate", "vbias2", "ref1"]},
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
        source = row.buses["local"]
        d.rect("met2", Box(well.left, source.bottom, source.left + 0.1, source.top))
        via(d, Box(well.left, source.bottom, well.left + 0.41, source.top), "met1", "met2")
        for net, riser in risers.items():
            bus = row.buses[net]
            d.rect("met2", Box(bus.right - 0.1, bus.bottom, riser.right, bus.top))
            via(d, Box(riser.left, bus.bottom, riser.right, bus.top), "met1", "met2")

    # XMPOFF in the well's free corner past the short top row, onto its pgate bus
    top_row = mirror[5]
    corner = top_row.diff.right + 1.3
    off_bottom = top_row.buses["pgate"].cy - 0.9
    poff = mos_row(d, corner, off_bottom, 2.0, SHORT_L, ["drive"], ["pgate", "local"], kind="p")
    drain = poff.columns[0][1]
    cut_array(d, "via", Box(drain.left, top_row.buses["pgate"].bottom, drain.right, top_row.buses["pgate"].top),
              0.15, 0.17, margin=0.055)
    source = poff.columns[1][1]
    d.rect("met1", Box(source.left, source.bottom, well.right, source.bottom + 0.5))
    drive_bar = poff.bars["drive"]
    drive_x = drive_bar.cx
    drive_y = top_row.buses["ref1"].top + 0.35
    d.rect("met1", Box(drive_x - 0.13, drive_bar.bottom, drive_x + 0.13, drive_y + 0.16))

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

    # cascodes, M1 replica, vcas diodes over XMFOOT and M3 replica in one row of 5 um fingers.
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
        ("v", ["active", "vmid", "cas", "cas#right"],
         ["gnd", "foot", "vmid", "cas", "cas"], ["vmid", "cas#right"]),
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
    track(d, [r1, vstack], "gnd", tracks[0], past(r1, 0, "left"), past(vstack, 0, "right"))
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
    copy_riser = d.rect("met2", Box(copy_left, copy_bus.bottom, copy_left + 0.5, tracks[2] + TRACK_H))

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
    cas_link = d.rect("met1", Box(gap_left, cas_bottom.bottom + 0.6, gap_left + 0.6, cas_top.top - 0.6))
    d.rect("met1", Box(cas_top.right - 0.05, cas_top.top - 1.2, gap_left + 0.6, cas_top.top - 0.6))
    d.rect("met1", Box(gap_left, cas_bottom.bottom + 0.6, cas_bottom.left + 0.05, cas_bottom.bottom + 1.2))

    # decaps over the mirror: vbias2, vbias1, vcas1, vcas2 from the left
    span = 3 * CAP_PITCH + CAP
    cap_x = well.cx - span / 2
    cap_y = 0.5
    caps = {}
    for k, net in enumerate(["vbias2", "vbias1", "vcas1", "vcas2"]):
        caps[net] = mim(d, cap_x + k * CAP_PITCH, cap_y, CAP, CAP)

    # top plates: each strap rises from its plate and runs right, the leftmost highest
    strap_y = {net: yr + 22.3 + STRAP_PITCH * (3 - k)
               for k, net in enumerate(["vbias2", "vbias1", "vcas1", "vcas2"])}
    vbias2_lane = xrd3[1].top - 0.1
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
        via(d, pad, "met1", "met4")

    # pads beside the 0.35 um heads and the 0.69 um head of XRB1
    head = xrcf1[1]
    d.rect("met1", Box(pads["vcas1"].left, pads["vcas1"].bottom, head.left + 0.05, pads["vcas1"].top))
    head = xrb1[1]
    d.rect("met1", Box(pads["vbias1"].left, pads["vbias1"].bottom, head.left + 0.05, pads["vbias1"].top))
    head = xrcf[1]
    d.rect("met1", Box(head.right - 0.05, pads["vcas2"].bottom, pads["vcas2"].right, head.bottom + 0.6))

    # vbias2: riser up to a met1 lane over the top of XRD3, and down in met3 to the M3 replica's gate
    riser = risers["vbias2"]
    d.rect("met1", Box(riser.left, riser.top - 0.1, riser.right, vbias2_lane + 1.4))
    head = xrd3[1]
    d.rect("met1", Box(riser.left, vbias2_lane, head.right, vbias2_lane + 0.6))
    bar = r3.bars["vbias2"]
    stack = Box(bar.cx - 0.3, bar.top + 0.3, bar.cx + 0.3, bar.top + 0.9)
    d.rect("met1", Box(bar.left, bar.bottom, bar.right, stack.top))
    via(d, stack, "met1", "met3")
    d.rect("met3", Box(stack.left, stack.bottom, stack.right, vbias2_lane + 0.6))
    via(d, Box(stack.left, vbias2_lane, stack.right, vbias2_lane + 0.6), "met1", "met3")
    vbias2_top = vbias2_lane + 1.4

    # local: top of XRV1 to the well ring
    head = xrv1[1]
    stack = Box(head.left, head.top - 0.6, head.right, head.top)
    via(d, stack, "met1", "met2")
    local_lane = head.top - 0.1
    d.rect("met2", Box(well.right - 0.41, local_lane, head.right, local_lane + 0.5))
    via(d, Box(well.right - 0.41, local_lane, well.right, local_lane + 0.5), "met1", "met2")

    # p-tap between the REF array and the short row, crossed by the gnd strip above
    middle = (ref.outline.top + yc - 0.7) / 2
    tap_strip(d, Box(x0 - 0.45, middle - 0.205, ref.diff.right, middle + 0.205), "p")

    # bridges and followers in a column right of the resistors
    column = lefts[4] + widths[4] + 2.0
    cas1_end = Box(lefts[2] + widths[2] - 0.6, yr + 0.8, lefts[2] + widths[2], yr + 1.4)
    right = right_column(d, column, cas1_end, cas_link, {"vcas1": xrcf1[1], "vcas2": xrcf[1]})

    # control band along the top
    links = {"drive": (drive_x, drive_y), "vbias2": (riser.cx, vbias2_top - 0.3),
             "copy": (copy_riser.cx, copy_riser.top), "active": (vstack.bars["active"].cx, vstack.bars["active"].cy),
             "iref": (ref.bars["iref"].right - 1.5, ref.bars["iref"].cy)}
    band = band_devices(d, links, right, well)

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
    d.rect("met1", Box(ground.left, band["strip"].bottom, band["strip"].left + 0.1, band["strip"].top))
    d.rect("met1", Box(band["strip"].right - 0.1, band["strip"].bottom, ground.right, band["strip"].top))

    # ports: outputs, iref and gnd on the bottom edge, supplies and mode pins on the top
    for net, (top, _) in caps.items():
        tab = Box(top.left + 2.0, ground.bottom, top.left + 4.0, top.bottom + 0.5)
        d.rect("met4", tab)
        d.pin("met4", Box(tab.left, ground.bottom, tab.right, ground.bottom + 1.0), net)
    iref_x = links["iref"][0]
    d.rect("met3", Box(iref_x - 0.3, ground.bottom, iref_x + 0.3, ref.bars["iref"].top))
    d.pin("met3", Box(iref_x - 0.3, ground.bottom, iref_x + 0.3, ground.bottom + 1.0), "iref")
    d.pin("met1", Box(ground.left, ground.bottom, ground.right, floor), "gnd")
    for net, x in band["pins"].items():
        vline(d, "met2", x, band["pin_from"][net], ground.top, width=0.4)
        d.pin("met2", Box(x - 0.2, ground.top - 1.0, x + 0.2, ground.top), net)
    return d


def right_column(d, x, cas1_end, cas_link, vcas_heads):
    """XMSW1 and XMSW2, each in a well of its own on its divider side, and the followers
    XMFC1 and XMFC2. Feeds run as met3 verticals on the left of the column, and every
    device terminal leaves on a met2 line of its own height."""
    verticals = {net: x + 0.4 + 0.8 * k for k, net in enumerate(["release", "rail", "vdd", "vcas1", "vcas2"])}
    dx = x + 0.4 + 0.8 * 5 + 1.2

    def leave(net, metal_x, y):
        via1(d, metal_x, y)
        hline(d, "met2", y, verticals[net], metal_x)
        via2(d, verticals[net], y)

    # bridges, each source level with the divider node it comes from
    bridges = {}
    sources = {"cas1": (cas1_end, cas1_end.cy), "cas": (cas_link, cas_link.top - 2.4)}
    for source, drain in (("cas1", "vcas1"), ("cas", "vcas2")):
        start, y = sources[source]
        row = mos_row(d, dx + 1.2, y + 0.25 - 2.0, 2.0, SHORT_L, ["release"], [source, drain], kind="p")
        ring = nwell_around(d, row.outline.grow(0.3))
        metal = row.columns[0][1]
        d.rect("met1", Box(ring.left, metal.top - 0.5, metal.right, metal.top))
        via1(d, metal.cx, y)
        via(d, Box(start.right - 0.6, y - 0.3, start.right, y + 0.3), "met1", "met2")
        hline(d, "met2", y, start.right - 0.6, metal.cx, width=0.6)
        bar = row.bars["release"]
        leave("release", bar.cx, bar.cy)
        drain_metal = row.columns[1][1]
        leave(drain, drain_metal.cx, drain_metal.bottom + 0.3)
        bridges[source] = row

    # followers in the substrate, drains shared
    follow = mos_row(d, dx + 1.2, bridges["cas"].diff.top + 4.0, 4.0, SHORT_L, ["rail", "rail"],
                     ["vcas1", "vdd", "vcas2"], lvt=True)
    for index in (0, 1, 2):
        metal = follow.columns[index][1]
        leave(follow.columns[index][0], metal.cx, metal.bottom + 0.4 + 1.0 * index)
    bar = follow.bars["rail"]
    leave("rail", bar.cx, bar.cy)

    # filter outputs from the tops of XRCF1 and XRCF
    tops = {}
    # vcas1 leaves over the top of its head, clear of vbias1's strap pad beside it
    for net in ("vcas1", "vcas2"):
        head = vcas_heads[net]
        if net == "vcas1":
            via(d, Box(head.left, head.top - 0.32, head.right, head.top), "met1", "met2")
            y = head.top + 0.04
            hline(d, "met2", y, head.left, verticals[net])
        else:
            y = head.cy - 0.55
            via(d, Box(head.left, y - 0.3, head.right, y + 0.3), "met1", "met2")
            hline(d, "met2", y, head.left, verticals[net], width=0.6)
        via2(d, verticals[net], y)
        tops[net] = y

    lows = {"release": bridges["cas1"].bars["release"].cy, "rail": bar.cy,
            "vdd": follow.columns[1][1].bottom + 1.4,
            "vcas1": bridges["cas1"].columns[1][1].bottom + 0.3, "vcas2": bridges["cas"].columns[1][1].bottom + 0.3}
    for net, vx in verticals.items():
        vline(d, "met3", vx, lows[net], tops.get(net, BAND_STRIP - 0.3), width=0.4)
    return {net: verticals[net] for net in ("release", "rail", "vdd")}


def band_devices(d, links, right, mirror):
    """Mode control, header and rail along the top, wired through one channel."""
    strip_top = BAND_STRIP + TAP
    channel = Channel(d, NFET_TOP + 1.1, NFET_TOP + 1.1 + (TRACKS - 1) * CHANNEL_PITCH)
    pfet_bottom = channel.top + 1.1
    rows = []

    # capacitors at the left end, the rail resistor under them
    plate_y = BAND_STRIP + 1.2
    crail = mim(d, 0.5, plate_y, 15.0, 15.0)
    x6 = 0.5 + 15.0 + 0.4 + PLATE_GAP
    c6 = mim(d, x6, plate_y, 20.0, 20.0)
    x5 = x6 + 20.0 + 0.4 + PLATE_GAP
    c5 = mim(d, x5, plate_y, 20.0, 20.0)
    start = x5 + 20.2 + 1.5

    lanes = [BAND_STRIP + 1.2 + 0.75 * k for k in range(5)]
    segments = [res_high_po_across(d, 1.0 + HEAD, y, 0.35, 23.6) for y in lanes]
    for k in range(4):
        side = 1 if k % 2 == 0 else 0
        low, high = segments[k][side], segments[k + 1][side]
        d.rect("li", Box(low.left, low.bottom, low.right, high.top))
    resistor_marks(d, Box(1.0, lanes[0], 1.0 + 2 * HEAD + 23.6, lanes[-1] + 0.35))
    vdd_end, rail_end = segments[0][0], segments[-1][1]

    # left exits: met2 lines under the capacitors to the channel's left end, the rightmost lowest
    exits = {"release": (start, lanes[4] + 2.4), "rail": (start + 0.6, lanes[4] + 1.6),
             "vdd": (start + 1.2, lanes[4] + 0.8)}
    rail_y = exits["rail"][1]
    via(d, rail_end, "li", "met1")
    d.rect("met1", Box(rail_end.right - 0.35, rail_end.bottom, rail_end.right, rail_y + 0.3))
    via1(d, rail_end.right - 0.175, rail_y)
    vdd_y = exits["vdd"][1]
    via(d, vdd_end, "li", "met1")
    d.rect("met1", Box(vdd_end.left, vdd_end.bottom, vdd_end.left + 0.35, vdd_y + 0.3))
    via1(d, vdd_end.left + 0.175, vdd_y)
    hline(d, "met2", vdd_y, vdd_end.left, exits["vdd"][0])

    # rail's and release's plates through the gaps beside them
    for (top, _), gap_x, net in ((crail, 0.5 + 15.2 + PLATE_GAP / 2, "rail"),
                                 (c6, x6 + 20.2 + PLATE_GAP / 2, "release")):
        y = exits[net][1]
        d.rect("met4", Box(top.right - 1.0, y - 0.3, gap_x + 0.3, y + 0.3))
        via(d, Box(gap_x - 0.3, y - 0.3, gap_x + 0.3, y + 0.3), "met2", "met4")
        hline(d, "met2", y, gap_x, exits[net][0])
    for net, (ex, ey) in exits.items():
        channel.riser(net, ex, ey, cut=False)

    # bottom plates down to the band's substrate strip
    for _, bottom in (crail, c6, c5):
        tab = Box(bottom.cx - 1.0, BAND_STRIP, bottom.cx + 1.0, bottom.bottom + 0.1)
        d.rect("met3", tab)
        via(d, Box(tab.left, BAND_STRIP, tab.right, strip_top), "met1", "met3")

    # Devices left to right, each (kind, gates, columns, width, length, lvt). An nfet and a pfet
    # on one gate share one pin; the nfets' bars face the channel from below, the pfets' from above.
    slots = [
        [(N, ["rail"], ["rail", "clamp1"], 2.0, 0.15, True)],
        [(N, ["clamp1"], ["clamp1", "floor"], 2.0, 0.15, True)],
        [(N, ["floor"], ["floor", "gnd"], 2.0, 0.15, True)],
        [(N, ["rail", "rail"], ["local", "vdd", "local"], 5.0, 0.15, True)],
        "local", "local",
        [(P, ["head"] * 40, ["vdd", "local"] * 20 + ["vdd"], 5.0, 0.15, False)],
        "local", "vdd",
        [(N, ["ready"], ["head", "floor"], 1.0, 0.15, False), (P, ["ready"], ["head", "vdd"], 2.0, 0.15, False)],
        "well",
        [(N, ["starting"], ["ready", "floor"], 1.0, 0.15, False), (P, ["starting"], ["ready", "rail"], 2.0, 0.15, False)],
        [(N, ["vbias2"], ["starting", "started"], 4.0, 0.15, False), (P, ["vbias2"], ["rail", "starting"], 0.42, 1.0, False)],
        [(N, ["active"], ["started", "gnd"], 1.0, 0.15, False), (P, ["active"], ["starting", "rail"], 1.0, 0.15, False)],
        [(N, ["vbias2"], ["waiting", "tripped"], 4.0, 0.15, False), (P, ["vbias2"], ["waiting", "rail"], 0.42, 1.0, False)],
        [(N, ["run"], ["tripped", "gnd"], 1.0, 0.15, False), (P, ["run"], ["rail", "waiting"], 1.0, 0.15, False)],
        [(N, ["waiting"], ["release", "gnd"], 1.0, 0.15, False), (P, ["waiting"], ["release", "rail"], 0.42, 4.0, False)],
        [(N, ["release"] * 4, ["gnd", "hold", "gnd", "hold", "gnd"], 5.0, 0.15, False),
         (P, ["run"], ["hold", "rail"], 0.42, 4.0, False)],
        "hold",
        [(N, ["rail"], ["en", "en_in"], 1.0, 0.15, False), (P, ["en_b"], ["en_in", "rail"], 0.42, 1.0, False)],
        "en",
        [(N, ["en_in"], ["en_b", "gnd"], 1.0, 0.15, False), (P, ["en_in"], ["en_b", "rail"], 2.0, 0.15, False)],
        [(N, ["en_in"], ["stop", "stack"], 1.0, 0.15, False), (P, ["en_in"], ["stop", "rail"], 1.0, 0.15, False)],
        [(N, ["bypass_b"], ["stack", "gnd"], 1.0, 0.15, False), (P, ["bypass_b"], ["rail", "stop"], 1.0, 0.15, False)],
        [(N, ["bypass_in"], ["bypass_b", "gnd"], 1.0, 0.15, False),
         (P, ["bypass_in"], ["bypass_b", "rail"], 2.0, 0.15, False)],
        "bypass",
        [(N, ["rail"], ["bypass", "bypass_in"], 1.0, 0.15, False), (P, ["bypass_b"], ["bypass_in", "rail"], 0.42, 1.0, False)],
        "rail",
        [(N, ["stop"], ["run", "gnd"], 1.0, 0.15, False), (P, ["stop"], ["run", "rail"], 2.0, 0.15, False)],
        [(N, ["stop"], ["active", "stack_active"], 1.0, 0.15, False), (P, ["stop"], ["active", "rail"], 1.0, 0.15, False)],
        [(N, ["hold"], ["stack_active", "gnd"], 1.0, 0.15, False), (P, ["hold"], ["rail", "active"], 1.0, 0.15, False)],
        [(N, ["active"], ["idle", "gnd"], 1.0, 0.15, False), (P, ["active"], ["idle", "rail"], 2.0, 0.15, False)],
        [(N, ["idle"], ["drive", "floor"], 1.0, 0.15, False), (P, ["idle"], ["drive", "rail"], 2.0, 0.15, False)],
        [(N, ["idle"], ["iref", "gnd"], 4.0, 0.15, False)],
        [(N, ["idle"], ["vbias2", "gnd"], 0.42, 1.0, False)],
    ]
    reserved = [links[net][0] for net in ("drive", "vbias2", "copy", "active", "iref")] + list(right.values())
    wells = {"vdd": [], "rail": []}
    well_net = "vdd"
    pins = {}

    def plan(slot, x):
        """Left edges of the slot's devices from x, and the x of every riser and pin it puts in the channel."""
        shared = len(slot) == 2 and slot[0][1][0] == slot[1][1][0]
        lefts, taken = [], []
        cursor = x
        for kind, gates, columns, w, length, lvt in slot:
            if kind == N and not shared:
                taken.append(cursor)
                cursor += PIN_PITCH - 0.145
            lefts.append(cursor)
            taken += [cursor + 0.145 + i * (0.29 + length) for i, net in enumerate(columns)
                      if net not in ("gnd", "rail", "vdd") or kind == N and net != "gnd"]
            cursor += len(gates) * (0.29 + length) + 0.29 + 0.15
        if shared or slot[-1][0] == P:
            taken.append(cursor - 0.15 - 0.145 + PIN_PITCH)
        return lefts, taken

    def clear(x, slot):
        """First x from which no reserved riser lands within 0.45 um of one of the slot's own."""
        while True:
            taken = plan(slot, x)[1] if slot else [x]
            if all(abs(r - t) >= 0.45 for r in reserved for t in taken):
                return x
            x += 0.05

    x = start + 1.2 + 0.9
    for slot in slots:
        if slot == "well":
            # the vdd well ends, and the rail well starts past the n-well spacing
            x += 3.0
            well_net = "rail"
            continue
        if isinstance(slot, str):
            x = clear(x + 0.3, None)
            if slot == "local":
                channel.riser("local", x, mirror.top - 0.205)
            else:
                pins[slot] = x
            x += 0.9
            continue

        lefts, taken = plan(slot, clear(x, slot))
        shared = len(slot) == 2 and slot[0][1][0] == slot[1][1][0]
        straps = []
        for (kind, gates, columns, w, length, lvt), left in zip(slot, lefts):
            net = gates[0]
            if kind == N:
                row = mos_row(d, left, NFET_TOP - w, w, length, gates, columns, lvt=lvt)
                via_y = NFET_TOP - min(0.25, w / 2)
            else:
                row = mos_row(d, left, pfet_bottom, w, length, gates, columns, kind="p", buses={"below": [net]})
                via_y = pfet_bottom + min(0.25, w / 2)
                wells[well_net].append(row)
            rows.append((kind, row))
            bar = row.bars[net]
            if kind == N and not shared:
                channel.gate(net, left - PIN_PITCH + 0.145, [(bar.cx, bar.cy)])
            else:
                straps.append((bar.cx, bar.cy))

            # sources on gnd drop to the strip, those on rail and vdd rise to their n-taps later
            for column, metal in row.columns:
                if kind == N and column == "gnd":
                    d.rect("met1", Box(metal.left, BAND_STRIP + 0.2, metal.right, metal.bottom + 0.1))
                elif kind == N or column not in ("rail", "vdd"):
                    if w < 0.5:
                        d.rect("met1", Box(metal.left, via_y - 0.16, metal.right, via_y + 0.16))
                    channel.riser(column, metal.cx, via_y)
        if straps:
            channel.gate(slot[-1][1][0], taken[-1], straps)
        x = max(taken[-1], row.diff.right + 0.15) + 0.9

    # links below the band and exits to the right column
    for net in ("drive", "vbias2", "copy", "active", "iref"):
        lx, ly = links[net]
        if net in ("drive", "vbias2"):
            channel.riser(net, lx, ly)
        else:
            channel.riser(net, lx, BAND_STRIP - 0.4, cut=False)
    for net, vx in right.items():
        channel.riser(net, vx, BAND_STRIP - 0.3, cut=False)
        via2(d, vx, BAND_STRIP - 0.3)
    copy_x = start + 0.3
    channel.reach("copy", copy_x)

    # n-wells and their taps: vdd under the header and XMDP, rail under the rest
    strips = {}
    for net, members in wells.items():
        box = members[0].outline
        for row in members[1:]:
            box = box.join(row.outline)
        top = max(row.diff.top for row in members)
        strip = tap_strip(d, Box(box.left - 0.3, top + 0.7, box.right + 0.3, top + 0.7 + TAP), "n")
        d.rect("nwell", Box(strip.left - 0.3, box.bottom - 0.3, strip.right + 0.3, strip.top + 0.3))
        strips[net] = strip
    for kind, row in rows:
        if kind == P:
            net = "vdd" if row.diff.right <= strips["vdd"].right else "rail"
            for column, metal in row.columns:
                if column in ("rail", "vdd"):
                    d.rect("met1", Box(metal.left, metal.top - 0.1, metal.right, strips[net].top))

    # pins: supplies from their strips, mode pins straight from their tracks
    pin_from = {}
    for net, px in pins.items():
        if net in strips:
            channel.riser(net, px, strips[net].cy)
            pin_from[net] = strips[net].cy
        else:
            channel.riser(net, px, pfet_bottom, cut=False)
            pin_from[net] = pfet_bottom

    ys = channel.route()

    # copy's plate onto its track beside the capacitors
    top = c5[0]
    y = ys["copy"]
    d.rect("met4", Box(top.right - 1.0, y - 0.3, copy_x + 0.3, y + 0.3))
    via3(d, copy_x, y)

    # links below the band in met3, past the lanes of the resistor block
    for net in ("copy", "active", "iref"):
        lx, ly = links[net]
        via2(d, lx, BAND_STRIP - 0.4)
        if net == "copy":
            via2(d, lx, ly - 0.25)
            d.rect("met3", Box(lx - 0.25, ly - 0.5, lx + 0.25, BAND_STRIP - 0.2))
        elif net == "active":
            via1(d, lx, ly)
            via2(d, lx, ly)
            d.rect("met3", Box(lx - 0.25, ly - 0.2, lx + 0.25, BAND_STRIP - 0.2))
        else:
            via(d, Box(lx - 0.3, ly - 0.165, lx + 0.3, ly + 0.365), "met1", "met3")
            d.rect("met3", Box(lx - 0.3, ly - 0.2, lx + 0.3, BAND_STRIP - 0.2))

    # substrate strip along the bottom of the band
    strip = tap_strip(d, Box(-0.5, BAND_STRIP, right["release"] - 1.0, strip_top), "p")
    return {"strip": strip, "pins": pins, "pin_from": pin_from}


if __name__ == "__main__":
    drawing = draw()
    drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_bias.gds")
