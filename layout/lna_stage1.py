"""The lna_stage1 leaf: the M1/M2 finger array between Cin and Ccas, the gate shunt, the blocker clamp and the bypass bank."""

from prims import (Box, Drawing, bar_tie, isolated_pwell, mim, mos_row, res_high_po, resistor_marks, snap, tap_ring,
                   trim_columns, via)

UNIT = 30.0
PITCH = 32.0
FINGER = 5.0
LENGTH = 0.15
GROUPS = 32
HEAD_ROWS = 3      # licon rows in each of M1's top heads
LANE = 2.5         # met2 from M1's heads round each end of the row to its gate strip


def pair(drawing, x, y):
    """M1 and M2 in the order M1 M2 M2 M1, so each mid column is shared, with a shorted dummy at each end.

    M1 has its bar below the row and heads above it, under M2's bar. out's bus runs between
    src and mid, away from both of M1's gate straps.
    """
    gates = ["src#left"] + ["gate", "vcas_gate", "vcas_gate", "gate"] * GROUPS + ["src#right"]
    columns = ["src", "src"] + ["mid", "out", "mid", "src"] * GROUPS + ["src"]
    row = mos_row(drawing, x, y, FINGER, LENGTH, gates, columns,
                  buses={"below": ["gate"], "order": ["src", "out", "mid"]}, bus_height=1.2, bus_space=0.5,
                  heads={"gate": HEAD_ROWS})
    for key, index in (("src#left", 0), ("src#right", len(columns) - 1)):
        bar_tie(drawing, row, index, row.bars[key])
    return row


def shunt(drawing, x, y):
    """XMshunt from gate to gnd, its bar on hold below the row, in its own substrate ring."""
    columns = ["gnd", "gate"] * 6 + ["gnd"]
    row = mos_row(drawing, x, y, FINGER, LENGTH, ["hold"] * 12, columns,
                  buses={"below": ["hold"], "order": ["gnd", "gate"]}, bus_height=1.8, bus_space=0.4)
    trim_columns(drawing, row)
    ring = tap_ring(drawing, row.outline.grow(0.6))
    bus = row.buses["gnd"]
    for side in (ring.left, ring.right - 0.41):
        via(drawing, Box(side, bus.bottom, side + 0.41, bus.top), "met1", "met2")
    drawing.rect("met2", Box(ring.left, bus.bottom, ring.right, bus.top))
    return row, ring


def clamp(drawing, x, y):
    """The diode-connected lvt clamp, drain and gate on out, in its own isolated p-well on clamp."""
    columns = ["clamp", "out"] * 20 + ["clamp"]
    row = mos_row(drawing, x, y, FINGER, LENGTH, ["out"] * 40, columns, lvt=True,
                  buses={"order": ["clamp", "out"]}, bus_height=1.5, bus_space=0.6)
    for index, (net, _) in enumerate(row.columns):
        if net == "out":
            bar_tie(drawing, row, index, row.bars["out"])
    ptap, ntap, outer = isolated_pwell(drawing, row.outline.grow(0.3))

    # both rings on clamp, from either end of the clamp bus
    bus = row.buses["clamp"]
    for ring_side, tap_side in ((ptap.left, ntap.left), (ptap.right - 0.41, ntap.right - 0.41)):
        via(drawing, Box(ring_side, bus.bottom, ring_side + 0.41, bus.top), "met1", "met2")
        via(drawing, Box(tap_side, bus.bottom, tap_side + 0.41, bus.top), "met1", "met2")
    drawing.rect("met2", Box(ntap.left, bus.bottom, bus.left + 0.1, bus.top))
    drawing.rect("met2", Box(bus.right - 0.1, bus.bottom, ntap.right, bus.top))

    strap = row.buses["out"]
    via(drawing, strap, "met2", "met3")
    return row, ntap


def draw():
    d = Drawing("lna_stage1")

    # MIM grid: row 0 below the pair, rows 1 to 3 above it, one slot of row 0 left free
    band = UNIT + 3.2                 # diffusion bottom of the pair
    upper = band + FINGER + 4.3       # capm bottom of row 1
    slot_left, slot_right = PITCH + UNIT, 3 * PITCH
    for column in range(8):
        for row in range(4):
            if (column, row) != (2, 0):
                mim(d, column * PITCH, 0.0 if row == 0 else upper + (row - 1) * PITCH, UNIT, UNIT)

    # input pair over Cin, cascode gates towards Ccas
    total = 130 * (0.29 + LENGTH) + 0.29
    x0 = snap(PITCH - 1.0 - total / 2)
    row = pair(d, x0, band)
    right = x0 + total

    gate_bar = row.bars["gate"]
    gate_strip = Box(gate_bar.left, band - 1.75, gate_bar.right, band - 0.85)
    d.rect("met1", Box(gate_bar.left, gate_strip.bottom, gate_bar.right, gate_bar.top))
    via(d, gate_strip, "met1", "met4")
    d.rect("met4", Box(0.1, 0.1, PITCH + UNIT - 0.1, UNIT - 0.1))
    d.rect("met4", Box(gate_strip.left, UNIT - 0.2, gate_strip.right, gate_strip.top))

    # M1's heads, strapped in met1 and met2 and taken round both ends of the row in met2
    # The strap stops at met2, since met3 there added 7 fF from the gate to M2's gate, mid and out.
    heads = row.heads["gate"]
    via(d, heads, "met1", "met2")
    lanes = [Box(x0 - 0.45 - LANE, gate_strip.bottom, x0 - 0.45, heads.top),
             Box(right + 0.45, gate_strip.bottom, right + 0.45 + LANE, heads.top)]
    for lane in lanes:
        d.rect("met2", lane)
    d.rect("met2", Box(lanes[0].left, heads.bottom, lanes[1].right, heads.top))
    d.rect("met2", Box(lanes[0].left, gate_strip.bottom, lanes[1].right, gate_strip.top))

    # vcas_gate from M2's bar; the decap's plates stay on vcas, one strap away
    cascode_bar = row.bars["vcas_gate"]
    cascode_strip = Box(cascode_bar.left, cascode_bar.top + 0.16, cascode_bar.right, cascode_bar.top + 1.06)
    d.rect("met1", Box(cascode_bar.left, cascode_bar.bottom, cascode_bar.right, cascode_strip.top))
    via(d, cascode_strip, "met1", "met4")
    d.rect("met4", Box(0.1, upper + 0.1, PITCH + UNIT - 0.1, upper + UNIT - 0.1))

    # substrate guard round the pair, tied to the leaf ring on the left
    guard = tap_ring(d, Box(x0 - 1.2, gate_strip.bottom - 0.35, right + 1.2, cascode_strip.top + 0.35))

    # src out to the left and out to the right, each narrow where it crosses a lane
    src_bus, out_bus = row.buses["src"], row.buses["out"]
    via(d, Box(src_bus.left, src_bus.bottom, src_bus.right - 0.6, src_bus.top), "met2", "met3")
    via(d, Box(out_bus.left + 0.6, out_bus.bottom, out_bus.right, out_bus.top), "met2", "met3")
    src_port = d.rect("met3", Box(-1.0, src_bus.bottom - 0.2, x0 - 0.2, src_bus.top + 0.2))
    d.rect("met3", Box(right + 0.2, out_bus.bottom, lanes[1].right + 0.5, out_bus.top))

    # feed resistor beside Cin, gate end up
    feed_x, feed_y = slot_left + 0.8, 4.7
    feed = res_high_po(d, feed_x, feed_y, 0.35, 21.0)
    resistor_marks(d, Box(feed_x, feed_y - 2.2, feed_x + 0.35, feed_y + 21.0 + 2.2))
    via(d, feed[0], "li", "met1")
    via(d, feed[1], "li", "met2")
    d.rect("met2", Box(feed_x, feed[1].bottom, feed_x + 0.35, gate_strip.top))

    # gate shunt under the lane's foot, its drains straight up to the gate line
    shunt_row, shunt_ring = shunt(d, slot_left + 3.3, UNIT - 5.6)
    gate_bus = shunt_row.buses["gate"]
    d.rect("met2", Box(lanes[1].left, gate_strip.bottom, gate_bus.right - 0.3, gate_strip.top))
    d.rect("met2", Box(shunt_row.diff.left, gate_bus.bottom, gate_bus.right - 0.3, gate_strip.top))

    # shunt's ring joined to the pair's guard
    d.rect("met1", Box(guard.right - 0.41, shunt_ring.top - 0.41, shunt_ring.left + 0.41, guard.bottom + 0.41))

    # blocker clamp in the right of the slot, Rq under it
    clamp_row, clamp_ring = clamp(d, slot_right - 19.6, 20.5)
    rq_x, rq_y = slot_right - 10.0, 11.2
    rq = res_high_po(d, rq_x, rq_y, 5.73, 0.9)
    resistor_marks(d, Box(rq_x, rq_y - 2.2, rq_x + 5.73, rq_y + 0.9 + 2.2))
    via(d, rq[0], "li", "met4")
    via(d, rq[1], "li", "met3")

    # out: pair, clamp and Rq, on a spine between the shunt and the clamp
    out_block = d.rect("met3", Box(lanes[1].right + 0.3, band + 0.5, shunt_ring.right + 3.3, band + FINGER))
    clamp_out = clamp_row.buses["out"]
    out_spine = d.rect("met3", Box(shunt_ring.right + 0.3, rq[1].bottom, out_block.right, out_block.top))
    d.rect("met3", Box(out_spine.left, rq[1].bottom, rq[1].right, rq[1].top))
    d.rect("met3", Box(out_spine.right - 0.5, clamp_out.bottom, clamp_out.left + 0.5, clamp_out.top))

    # shunt's gnd down the slot and along its foot to the bypass bank's plates
    # In bypass the shunt carries the input branch's current, so it returns in met3 rather
    # than through the 0.41 um tap rings.
    gnd_bus = shunt_row.buses["gnd"]
    via(d, Box(shunt_row.diff.left, gnd_bus.bottom, shunt_row.diff.right, gnd_bus.top), "met2", "met3")
    d.rect("met3", Box(shunt_row.diff.left, 1.8, shunt_row.diff.right, gnd_bus.top))
    d.rect("met3", Box(shunt_row.diff.left, 1.8, slot_right, 6.8))

    # hold from the shunt's bar down beside the feed
    hold_bar = shunt_row.bars["hold"]
    hold_line = Box(shunt_ring.left + 0.6, -0.2, shunt_ring.left + 1.2, hold_bar.top)
    via(d, Box(hold_line.left, hold_bar.bottom - 0.2, hold_line.right, hold_bar.top), "met1", "met2")
    d.rect("met1", Box(hold_line.left, hold_bar.bottom, hold_bar.left + 0.2, hold_bar.top))
    d.rect("met2", hold_line)

    # bypass bank: bottom plates one gnd sheet with Ccas, top plates one vdd sheet
    top = upper + 2 * PITCH + UNIT
    d.rect("met3", Box(-0.2, upper - 0.2, 8 * PITCH - 1.8, top + 0.2))
    d.rect("met3", Box(slot_right - 0.2, -0.2, 8 * PITCH - 1.8, upper))
    d.rect("met4", Box(0.1, upper + PITCH + 0.1, 8 * PITCH - 2.1, top - 0.1))
    d.rect("met4", Box(2 * PITCH + 0.1, upper + 0.1, 8 * PITCH - 2.1, upper + PITCH + 0.1))
    d.rect("met4", Box(slot_right + 0.1, 0.1, 8 * PITCH - 2.1, upper + 0.1))
    d.rect("met4", Box(rq[0].left, rq[0].bottom, slot_right + 0.2, rq[0].top))

    # Cin bottom plates on in
    d.rect("met3", Box(-0.2, -0.2, PITCH + UNIT + 0.2, UNIT + 0.2))

    # substrate ring on gnd, reached from the gnd sheet along the top and right
    ring = tap_ring(d, d.bbox().grow(1.5))
    d.rect("met1", Box(ring.left + 0.2, guard.bottom + 0.5, guard.left + 0.2, guard.top - 0.5))
    side = Box(ring.left + 1.0, ring.top - 0.41, ring.right - 1.0, ring.top)
    d.rect("met3", Box(side.left, top, side.right, side.top))
    via(d, side, "met1", "met3")
    side = Box(ring.right - 0.41, upper + 1.0, ring.right, top - 1.0)
    d.rect("met3", Box(8 * PITCH - 2.0, side.bottom, side.right, side.top))
    via(d, side, "met1", "met3")

    # ports
    d.pin("met3", Box(20.0, -0.2, 42.0, 1.0), "in")
    d.pin("met3", Box(src_port.left, src_port.bottom, src_port.left + 1.0, src_port.top), "src")
    d.pin("met1", feed[0], "vbias")
    d.pin("met4", Box(cascode_strip.left, upper + 0.1, cascode_strip.left + 6.0, upper + 1.0), "vcas")
    d.pin("met4", Box(cascode_strip.left, cascode_strip.bottom, cascode_strip.left + 6.0, cascode_strip.top), "vcas_gate")
    d.pin("met3", Box(out_spine.left, 15.0, out_spine.right, 17.0), "out")
    d.pin("met4", Box(8 * PITCH - 12.0, top - 10.0, 8 * PITCH - 4.0, top - 2.0), "vdd")
    d.pin("met1", Box(clamp_ring.left, clamp_ring.bottom, clamp_ring.right, clamp_ring.bottom + 0.41), "clamp")
    d.pin("met1", Box(ring.left, ring.bottom, ring.right, ring.bottom + 0.41), "gnd")
    d.pin("met2", Box(hold_line.left, hold_line.bottom, hold_line.right, hold_line.bottom + 1.5), "hold")
    return d
