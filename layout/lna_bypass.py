"""lna_bypass leaf: the switches along the RF path, their gate feeds and body resistors in lanes below, the decode under them."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from prims import (TAP, Box, Drawing, cut_array, isolated_pwell, mos_row, res_high_po_across, resistor_marks, tap_ring,
                   tap_strip, trim_columns, via)

FINGER = 5.0
LENGTH = 0.15
LOW_BUS, MID_BUS, HIGH_BUS = (0.2, 1.0), (1.4, 3.6), (4.0, 4.8)     # across the fingers, from their bottom edge
# Row outline to row outline. The p-well holes then sit 1.65 um apart, where the n-well
# of one switch ends at the hole of the next, so one deep n-well runs under all three.
WELL_GAP = 4.67
WELL_REACH = 3.16     # isolated_pwell past the row outline

# resistor lanes
RES_W = 0.35
LANE = 0.75
HEAD = 2.2
FEED_L = 45.0
BIAS_L = 21.0
HALF = 2 * HEAD + BIAS_L + 0.4        # pitch of the two body resistors that share a lane
FEED_X = 0.9                          # left end of the feed lanes' poly

# decode
CELL_PITCH = 2.6
TRACK = 0.4
KEEPER_W, KEEPER_L = 0.42, 1.0

# margins, inside the ring
LEFT = -2.5
RIGHT = 2 * HALF + 1.4


def path(d, layer, points, width=TRACK):
    """Rectilinear wire through points, centred on them."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        d.rect(layer, Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))


def stack(d, x, y, lower, upper, size=0.5):
    return via(d, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2), lower, upper)


def switch(d, x, y, gate, columns, outer, side):
    """A switch row with buses across the fingers: mid's in the middle, and the outer net's
    at both ends of the fingers, joined past the row on side. Each column keeps met1 only
    under its own buses, so no two nets' met1 face each other, and no point of a finger's
    li lies more than 1.6 um from its own met1. With one bus a net, up to 2.5 um of li
    (12.8 ohm/sq) added about 3 ohm to each series switch."""
    row = mos_row(d, x, y, FINGER, LENGTH, [gate] * (len(columns) - 1), columns, buses={"below": [gate]})
    left, right = x - 0.3, row.diff.right + 0.3
    if side == "left":
        join = Box(left - 0.7, y + LOW_BUS[0], left - 0.2, y + HIGH_BUS[1])
        mid = Box(x - 0.1, y + MID_BUS[0], right, y + MID_BUS[1])
    else:
        join = Box(right + 0.2, y + LOW_BUS[0], right + 0.7, y + HIGH_BUS[1])
        mid = Box(left, y + MID_BUS[0], row.diff.right + 0.1, y + MID_BUS[1])
    start, stop = min(left, join.left), max(right, join.right)
    row.buses = {"mid": [mid], outer: [Box(start, y + low, stop, y + high) for low, high in (LOW_BUS, HIGH_BUS)]}
    for bus in row.buses["mid"] + row.buses[outer] + [join]:
        d.rect("met2", bus)
    for net, pieces in trim_columns(d, row, row.buses):
        for metal in pieces:
            cut_array(d, "via", Box(metal.left, metal.bottom + 0.03, metal.right, metal.top - 0.03), 0.15, 0.17,
                      margin=0.055)
    row.join = join
    return row


def feed(d, lanes, ends):
    """Six units in series, lane by lane, turning at alternate ends, so that both ends of
    the chain sit on the side given: the first lane's head and the last lane's."""
    turns = "right" if ends == "left" else "left"
    heads = [res_high_po_across(d, FEED_X + HEAD, y, RES_W, FEED_L) for y in lanes]
    for k in range(5):
        side = 0 if (turns if k % 2 == 0 else ends) == "left" else 1
        upper, lower = heads[k][side], heads[k + 1][side]
        d.rect("li", Box(upper.left, lower.bottom, upper.right, upper.top))
    end = 0 if ends == "left" else 1
    return heads[0][end], heads[-1][end]


def decode_cell(d, x, yn, yp, gate, n_columns, p_columns, p_width):
    """One nfet and one pfet of one finger each on one gate net, the nfet's bar above it and
    the pfet's below, joined by a met1 strap."""
    nrow = mos_row(d, x, yn, 1.0, LENGTH, [gate], n_columns)
    prow = mos_row(d, x, yp, p_width, LENGTH, [gate], p_columns, kind="p", buses={"below": [gate]})
    low, high = nrow.bars[gate], prow.bars[gate]
    strap = d.rect("met1", Box(low.left, low.bottom, low.right, high.top))
    return nrow, prow, strap


def column_via(d, row, index, y=None):
    """via1 from a column's met1 to a met2 pad, at the middle of its diffusion unless y is given."""
    metal = row.columns[index][1]
    mid = (row.diff.bottom + row.diff.top) / 2 if y is None else y
    pad = Box(metal.left, mid - 0.16, metal.right, mid + 0.16)
    via(d, Box(metal.left - 0.03, pad.bottom, metal.right + 0.03, pad.top), "met1", "met2")
    return (metal.left + metal.right) / 2, mid


def draw():
    d = Drawing("lna_bypass")

    # vertical plan, bottom up
    ring_bottom = 0.0
    yn = ring_bottom + 1.3                 # decode nfets
    yp = yn + 4.85                         # decode pfets
    strip_y = yp + 5.0                     # n-tap along the top of the decode's n-well
    through_y = yp + 6.5                   # driver tracks to the feeds
    isolate_y = through_y + 0.8
    lanes = [isolate_y + 1.3 + LANE * (17 - k) for k in range(18)]     # feed lanes, top down
    lane_b = lanes[0] + RES_W + 1.6        # body resistors
    track_a, track_b = lane_b - 0.6, lane_b - 1.4      # gate tracks between them and the feeds
    lane_a = lane_b + LANE
    body_y = lane_a + RES_W + 1.2          # body taps' met2 to the lanes
    y0 = lane_a + RES_W + 3.0 + WELL_REACH + 0.7   # switch rows

    # switches: XMS1 from rf_in, the shunt XMS3, XMS2 to rf_out
    span = 2 * (20 * 0.44 + 0.29) + (8 * 0.44 + 0.29) + 2 * WELL_GAP
    x1 = HALF - span / 2
    ms1 = switch(d, x1, y0, "gate1", ["mid", "rf_in"] * 10 + ["mid"], "rf_in", "left")
    x3 = ms1.diff.right + WELL_GAP
    ms3 = switch(d, x3, y0, "gate3", ["gnd", "mid"] * 4 + ["gnd"], "gnd", "right")
    x2 = ms3.diff.right + WELL_GAP
    ms2 = switch(d, x2, y0, "gate2", ["mid", "rf_out"] * 10 + ["mid"], "rf_out", "right")

    # isolated p-wells on body1, body3 and body2
    # The n-well rings go to vdd, not to the bodies as the clamps' do. A body swings below
    # gnd with the channel in bypass, which would forward-bias the deep n-well to the substrate.
    wells = [isolated_pwell(d, row.outline.grow(0.3)) for row in (ms1, ms3, ms2)]
    (ptap1, ntap1, outer1), (ptap3, _, _), (ptap2, _, _) = wells
    for (_, left, _), (_, right, _) in zip(wells, wells[1:]):
        d.rect("met1", Box(left.right - TAP, left.bottom, right.left + TAP, left.top))
        d.rect("nsdm", Box(left.right, left.bottom - 0.125, right.left, left.top + 0.125))

    # RF path in met3 over the buses
    for row, outer in ((ms1, "rf_in"), (ms3, None), (ms2, "rf_out")):
        via(d, row.buses["mid"][0], "met2", "met3")
        if outer:
            low, high = row.buses[outer]
            for bus in (low, high, Box(row.join.left, low.top, row.join.right, high.bottom)):
                via(d, bus, "met2", "met3")
    first, last = ms1.buses["mid"][0], ms2.buses["mid"][0]
    mid_line = d.rect("met3", Box(first.left, first.bottom, last.right, last.top))
    gnd_bus = ms3.buses["gnd"][1]

    # body resistors: XRW1 and XRW2 on lane A, XRW3 and XRM on lane B
    rw1 = res_high_po_across(d, HEAD, lane_a, RES_W, BIAS_L)
    rw2 = res_high_po_across(d, HALF + HEAD, lane_a, RES_W, BIAS_L)
    rw3 = res_high_po_across(d, HEAD, lane_b, RES_W, BIAS_L)
    rm = res_high_po_across(d, HALF + HEAD, lane_b, RES_W, BIAS_L)
    # mid's three heads joined in li
    d.rect("li", Box(rw1[1].left, lane_a, rw2[0].right, lane_a + RES_W))
    d.rect("li", Box(rw2[0].left, lane_b, rw2[0].right, lane_a + RES_W))

    # gate feeds: XMS1's and the shunt's ending at the left, XMS2's at the right
    gate1, feed1 = feed(d, lanes[0:6], "left")
    gate3, feed3 = feed(d, lanes[6:12], "left")
    gate2, feed2 = feed(d, lanes[12:18], "right")
    resistor_marks(d, Box(0.0, lanes[-1], 2 * HALF - 0.4, lane_a + RES_W))

    # ground ends of XRM and XRW3 to the ring in li
    d.rect("li", Box(rm[1].left, rm[1].bottom, RIGHT + 0.1, rm[1].top))
    d.rect("li", Box(LEFT - 0.1, rw3[0].bottom, rw3[0].right, rw3[0].top))

    # gates: bar, track, top lane of the feed
    left_column, right_column = FEED_X + 0.6, FEED_X + 2 * HEAD + FEED_L - 0.6
    gates = {"gate1": (ms1, "left", track_a, left_column, gate1),
             "gate3": (ms3, "left", track_b, left_column + 1.0, gate3),
             "gate2": (ms2, "right", track_a, right_column, gate2)}
    for net, (row, end, track, column, head) in gates.items():
        bar = row.bars[net]
        x = bar.left + 0.25 if end == "left" else bar.right - 0.25
        stack(d, x, bar.cy, "met1", "met2", size=0.45)
        path(d, "met2", [(x, bar.cy), (x, track)])
        stack(d, x, track, "met2", "met3")
        path(d, "met3", [(x, track), (column, track)])
        stack(d, column, track, "met2", "met3")
        path(d, "met2", [(column, track), (column, head.cy)])
        stack(d, column, head.cy, "li", "met2")

    # bodies: p-tap rings to their resistors
    body1_x = ptap1.left + 0.25
    stack(d, body1_x, ptap1.bottom + TAP / 2, "met1", "met2", size=0.41)
    path(d, "met2", [(body1_x, ptap1.bottom + TAP / 2), (body1_x, body_y), (0.55, body_y), (0.55, lane_a + RES_W / 2)])
    stack(d, 0.55, lane_a + RES_W / 2, "li", "met2")
    body2_x = ptap2.right - 0.25
    end2 = 2 * HALF - 0.4 - 0.55
    stack(d, body2_x, ptap2.bottom + TAP / 2, "met1", "met2", size=0.41)
    path(d, "met2", [(body2_x, ptap2.bottom + TAP / 2), (body2_x, body_y), (end2, body_y), (end2, lane_a + RES_W / 2)])
    stack(d, end2, lane_a + RES_W / 2, "li", "met2")
    body3_x = rw3[1].left + 0.3
    stack(d, body3_x, ptap3.bottom + TAP / 2, "met1", "met2", size=0.41)
    path(d, "met2", [(body3_x, ptap3.bottom + TAP / 2), (body3_x, lane_b + RES_W / 2)])
    stack(d, body3_x, lane_b + RES_W / 2, "li", "met2")

    # mid down to XRW1, XRW2 and XRM
    mid_x = rw2[0].left + 1.3
    d.rect("met3", Box(mid_x - 0.6, lane_a, mid_x + 0.6, mid_line.bottom + 0.1))
    via(d, Box(mid_x - 0.6, lane_a - 0.075, mid_x + 0.6, lane_a + RES_W + 0.075), "li", "met3")

    # decode: pass nfets and keepers on en and bypass, the inverters, then the NORs of through and isolate
    xg = HALF - 2.5 * CELL_PITCH - 0.4
    xs = [xg + k * CELL_PITCH for k in range(6)]
    cells = [
        ("en_in", ["en_b", "gnd"], ["en_b", "rail"], 2.0),
        ("bypass_in", ["gnd", "bypass_b"], ["rail", "bypass_b"], 2.0),
        ("en_b", ["gnd", "through"], ["rail", "through_p"], 4.0),
        ("bypass_b", ["through", "gnd"], ["through", "through_p"], 4.0),
        ("en_b", ["gnd", "isolate"], ["rail", "isolate_p"], 4.0),
        ("bypass_in", ["isolate", "gnd"], ["isolate", "isolate_p"], 4.0),
    ]
    decode = [decode_cell(d, x, yn, yp, *cell) for x, cell in zip(xs, cells)]
    keep_en = mos_row(d, xs[0] - CELL_PITCH, yp, KEEPER_W, KEEPER_L, ["en_b"], ["en_in", "rail"], kind="p",
                      buses={"below": ["en_b"]})
    keep_bypass = mos_row(d, xs[-1] + CELL_PITCH, yp, KEEPER_W, KEEPER_L, ["bypass_b"], ["bypass_in", "rail"],
                          kind="p", buses={"below": ["bypass_b"]})
    nwell = Box(keep_en.diff.left - 0.8, yp - 1.0, keep_bypass.diff.right + 0.8, strip_y + TAP + 0.3)
    d.rect("nwell", nwell)
    strip = tap_strip(d, Box(nwell.left + 0.3, strip_y, nwell.right - 0.3, strip_y + TAP), "n")
    pass_en = mos_row(d, nwell.left - 1.8, yn, 1.0, LENGTH, ["rail"], ["en", "en_in"])
    pass_bypass = mos_row(d, nwell.right + 1.07, yn, 1.0, LENGTH, ["rail"], ["bypass_in", "bypass"])

    # nfet sources to the ring, pfet sources to the n-tap strip
    for nrow, prow, _ in decode:
        for net, metal in nrow.columns:
            if net == "gnd":
                d.rect("met1", Box(metal.left, ring_bottom - 0.1, metal.right, metal.bottom + 0.1))
    for prow in [prow for _, prow, _ in decode] + [keep_en, keep_bypass]:
        for net, metal in prow.columns:
            if net == "rail":
                d.rect("met1", Box(metal.left, metal.top - 0.1, metal.right, strip.bottom + 0.1))

    # pass gates up to rail, which runs on past the strip
    rail_x = pass_en.diff.left - 1.0
    for row in (pass_en, pass_bypass):
        bar = row.bars["rail"]
        d.rect("met1", Box(bar.left, bar.bottom, bar.right, strip.top))
    d.rect("met1", Box(rail_x - 0.25, strip.bottom, strip.left + 0.1, strip.top))
    d.rect("met1", Box(strip.right - 0.1, strip.bottom, pass_bypass.bars["rail"].right, strip.top))

    # series pfet nodes above the pfets, NOR outputs below the nfets
    for (_, p_left, _), (_, p_right, _) in ((decode[2], decode[3]), (decode[4], decode[5])):
        ends = [p_left.columns[1][1], p_right.columns[1][1]]
        top = max(metal.top for metal in ends) + 0.3
        for metal in ends:
            d.rect("met1", Box(metal.left, metal.top - 0.1, metal.right, top + 0.3))
        d.rect("met1", Box(ends[0].left, top, ends[1].right, top + 0.3))
    for (n_left, _, _), (n_right, _, _) in ((decode[2], decode[3]), (decode[4], decode[5])):
        ends = [n_left.columns[1][1], n_right.columns[0][1]]
        bottom = yn - 0.65
        for metal in ends:
            d.rect("met1", Box(metal.left, bottom, metal.right, metal.bottom + 0.1))
        d.rect("met1", Box(ends[0].left, bottom, ends[1].right, bottom + 0.3))

    # outputs from each nfet to its pfet in met2
    en_b_y, bypass_b_y, in_y = yn + 2.2, yn + 2.95, yn + 3.7      # met3 tracks between the rows
    outputs = {}
    for index, column in ((0, 0), (1, 1), (3, 0), (5, 0)):
        nrow, prow, _ = decode[index]
        x, y_low = column_via(d, nrow, column)
        _, y_high = column_via(d, prow, column)
        outputs[nrow.columns[column][0]] = (x, y_low, y_high)
    for net in ("en_b", "bypass_b"):
        x, y_low, y_high = outputs[net]
        path(d, "met2", [(x, y_low), (x, y_high)])
    for net, track in (("through", through_y), ("isolate", isolate_y)):
        x, y_low, _ = outputs[net]
        path(d, "met2", [(x, y_low), (x, track)])
        stack(d, x, track, "met2", "met3")

    # pins in at the bottom of each pass nfet, en_in and bypass_in out at the top
    pins = {}
    for row, outer, inner in ((pass_en, 0, 1), (pass_bypass, 1, 0)):
        x, y = column_via(d, row, outer, yn + 0.2)
        pins[row.columns[outer][0]] = x
        path(d, "met2", [(x, ring_bottom - 0.2), (x, y)])
        x, y = column_via(d, row, inner, yn + 0.8)
        path(d, "met2", [(x, y), (x, in_y)])
        stack(d, x, in_y, "met2", "met3", size=0.4)
    for row in (keep_en, keep_bypass):
        x, y = column_via(d, row, 0)
        path(d, "met2", [(x, y), (x, in_y)])
        stack(d, x, in_y, "met2", "met3", size=0.4)

    # gate inputs, each on a tab beside its strap
    def tab(strap, y, side, upper):
        x = strap.right + 0.45 if side == "right" else strap.left - 0.45
        d.rect("met1", Box(min(x, strap.cx), y - 0.25, max(x, strap.cx), y + 0.25))
        stack(d, x, y, "met1", upper, size=0.4)
        return x

    # keeper gates down from their bars
    def drop(row, net, y):
        bar = row.bars[net]
        x = bar.right - 0.25
        d.rect("met1", Box(x - 0.2, y, x + 0.2, bar.top))
        stack(d, x, y, "met1", "met3", size=0.4)
        return x

    tabs = {"en_b": [tab(decode[2][2], en_b_y, "right", "met3"), tab(decode[4][2], en_b_y, "right", "met3"),
                     drop(keep_en, "en_b", en_b_y)],
            "bypass_b": [tab(decode[3][2], bypass_b_y, "right", "met3"), drop(keep_bypass, "bypass_b", bypass_b_y)],
            "en_in": [pass_en.columns[1][1].cx, tab(decode[0][2], in_y, "right", "met3")],
            "bypass_in": [tab(decode[1][2], in_y, "left", "met3"), tab(decode[5][2], in_y, "right", "met3"),
                          pass_bypass.columns[0][1].cx]}
    for net, y in (("en_b", en_b_y), ("bypass_b", bypass_b_y)):
        x = outputs[net][0]
        stack(d, x, y, "met2", "met3", size=0.4)
        tabs[net].append(x)
    for net, y in (("en_b", en_b_y), ("bypass_b", bypass_b_y), ("en_in", in_y), ("bypass_in", in_y)):
        path(d, "met3", [(min(tabs[net]), y), (max(tabs[net]), y)])

    # drivers to the feeds' bottom lanes, up the lanes' heads from their tracks
    tracks = {"through": through_y, "isolate": isolate_y}
    feeds = [("through", feed1, left_column), ("isolate", feed3, left_column + 1.0), ("through", feed2, right_column)]
    for net, y in tracks.items():
        xs = [outputs[net][0]] + [x for name, _, x in feeds if name == net]
        path(d, "met3", [(min(xs), y), (max(xs), y)])
    for net, head, x in feeds:
        stack(d, x, tracks[net], "met2", "met3")
        path(d, "met2", [(x, tracks[net]), (x, head.cy)])
        stack(d, x, head.cy, "li", "met2")

    # rail from the bottom edge to the strip
    path(d, "met2", [(rail_x, ring_bottom - 0.2), (rail_x, strip.cy)])
    stack(d, rail_x, strip.cy, "met1", "met2")

    # vdd up the left margin to the n-well rings
    vdd_x = -1.5
    ring_y = ntap1.cy
    path(d, "met2", [(vdd_x, ring_bottom - 0.2), (vdd_x, ring_y)])
    stack(d, vdd_x, ring_y, "met1", "met2")
    d.rect("met1", Box(vdd_x, ring_y - 0.25, ntap1.left + 0.2, ring_y + 0.25))

    # substrate ring on gnd, the shunt's source straight up to it
    top = outer1.top + 0.6
    ring = tap_ring(d, Box(LEFT, ring_bottom, RIGHT, top))
    d.rect("met2", Box(gnd_bus.left, gnd_bus.bottom, gnd_bus.right, ring.top))
    via(d, Box(gnd_bus.left, top, gnd_bus.right, ring.top), "met1", "met2")

    # RF leads to the edges facing the pads
    in_lead = d.rect("met3", Box(ring.left, ms1.join.bottom, ms1.join.right, ms1.join.top))
    out_lead = d.rect("met3", Box(ms2.join.left, ms2.join.bottom, ring.right, ms2.join.top))

    # ports, in the order of the subcircuit
    d.pin("met3", Box(ring.left, in_lead.bottom, ring.left + 1.0, in_lead.top), "rf_in")
    d.pin("met3", Box(ring.right - 1.0, out_lead.bottom, ring.right, out_lead.top), "rf_out")
    for net, x in (("en", pins["en"]), ("bypass", pins["bypass"]), ("rail", rail_x), ("vdd", vdd_x)):
        d.pin("met2", Box(x - 0.2, ring.bottom, x + 0.2, ring.bottom + 1.0), net)
    d.pin("met1", Box(ring.left, ring.bottom, ring.right, ring.bottom + TAP), "gnd")
    return d
