"""The lna_stage1 leaf: the M1/M2 finger array between Cin and Ccas, the blocker clamp and the bypass bank."""

from prims import Box, Drawing, bar_tie, isolated_pwell, mim, mos_row, res_high_po, resistor_marks, snap, tap_ring, via

UNIT = 30.0
PITCH = 32.0
FINGER = 5.0
LENGTH = 0.15
GROUPS = 32
CLEAR = 1.4        # unrelated met3 from a capm edge, which Magic's capm.11 holds to 1.34 um


def pair(drawing, x, y):
    """M1 and M2 in the order M1 M2 M2 M1, so each mid column is shared, with a shorted dummy at each end."""
    gates = ["src#left"] + ["gate", "vcas", "vcas", "gate"] * GROUPS + ["src#right"]
    columns = ["src", "src"] + ["mid", "out", "mid", "src"] * GROUPS + ["src"]
    row = mos_row(drawing, x, y, FINGER, LENGTH, gates, columns,
                  buses={"below": ["gate"], "order": ["src", "mid", "out"]}, bus_height=1.2, bus_space=0.5)
    for key, index in (("src#left", 0), ("src#right", len(columns) - 1)):
        bar_tie(drawing, row, index, row.bars[key])
    return row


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
    upper = band + FINGER + 3.3       # capm bottom of row 1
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

    vcas_bar = row.bars["vcas"]
    vcas_strip = Box(vcas_bar.left, band + FINGER + 0.85, vcas_bar.right, band + FINGER + 1.75)
    d.rect("met1", Box(vcas_bar.left, vcas_bar.bottom, vcas_bar.right, vcas_strip.top))
    via(d, vcas_strip, "met1", "met4")
    d.rect("met4", Box(0.1, upper + 0.1, PITCH + UNIT - 0.1, upper + UNIT - 0.1))
    d.rect("met4", Box(vcas_strip.left, vcas_strip.bottom, vcas_strip.right, upper + 0.2))

    # substrate guard round the pair, tied to the leaf ring on the left
    guard = tap_ring(d, Box(x0 - 1.2, gate_strip.bottom - 0.35, right + 1.2, vcas_strip.top + 0.35))

    # src and out straps over their buses, widened at the ends towards the ports
    src_bus, out_bus = row.buses["src"], row.buses["out"]
    via(d, Box(src_bus.left, src_bus.bottom, src_bus.right - 0.6, src_bus.top), "met2", "met3")
    via(d, Box(out_bus.left + 0.6, out_bus.bottom, out_bus.right, out_bus.top), "met2", "met3")
    src_port = d.rect("met3", Box(-1.0, band - 0.5, x0 - 0.2, band + FINGER + 0.5))
    out_wide = d.rect("met3", Box(right + 0.2, band - 0.5, slot_left + CLEAR + 4.1, band + FINGER + 0.5))

    # feed resistor beside Cin, gate end up
    feed_x, feed_y = slot_left + 0.8, 4.7
    feed = res_high_po(d, feed_x, feed_y, 0.35, 21.0)
    resistor_marks(d, Box(feed_x, feed_y - 2.2, feed_x + 0.35, feed_y + 21.0 + 2.2))
    via(d, feed[0], "li", "met1")
    via(d, feed[1], "li", "met2")
    d.rect("met2", Box(feed_x, feed[1].bottom, feed_x + 0.35, gate_strip.top))
    d.rect("met2", Box(gate_strip.right - 1.0, gate_strip.bottom, feed_x + 0.35, gate_strip.top))

    # blocker clamp and Rq in the free slot of row 0
    clamp_row, clamp_ring = clamp(d, out_wide.right + 1.0, 20.5)
    rq_x, rq_y = slot_right - 10.0, 11.2
    rq = res_high_po(d, rq_x, rq_y, 5.73, 0.9)
    resistor_marks(d, Box(rq_x, rq_y - 2.2, rq_x + 5.73, rq_y + 0.9 + 2.2))
    via(d, rq[0], "li", "met4")
    via(d, rq[1], "li", "met3")

    # out: pair, clamp and Rq
    clamp_out = clamp_row.buses["out"]
    out_spine = d.rect("met3", Box(slot_left + CLEAR, rq[1].bottom, out_wide.right, out_wide.top))
    d.rect("met3", Box(out_spine.left, rq[1].bottom, rq[1].right, rq[1].top))
    d.rect("met3", Box(out_spine.right - 0.5, clamp_out.bottom, clamp_out.left + 0.5, clamp_out.top))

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
    d.pin("met4", Box(2.0, upper + 20.0, 10.0, upper + 28.0), "vcas")
    d.pin("met3", Box(out_spine.left, 15.0, out_spine.right, 17.0), "out")
    d.pin("met4", Box(8 * PITCH - 12.0, top - 10.0, 8 * PITCH - 4.0, top - 2.0), "vdd")
    d.pin("met1", Box(clamp_ring.left, clamp_ring.bottom, clamp_ring.right, clamp_ring.bottom + 0.41), "clamp")
    d.pin("met1", Box(ring.left, ring.bottom, ring.right, ring.bottom + 0.41), "gnd")
    return d
