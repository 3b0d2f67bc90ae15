"""lna_stage2 leaf: degenerated cascode, tank clamp, capacitive tap and local bypass."""

from prims import (TAP, Box, Drawing, bar_tie, cut_array, isolated_pwell, mim, mos_row, res_high_po,
                   resistor_marks, tap_ring, trim_columns, via)

FINGER = 5.0
LENGTH = 0.15
HEAD = 2.2

# Rs2 array
UNITS = 24
UNIT_W, UNIT_L = 1.41, 6.7
UNIT_GAP = 0.4

# MIM spacing
CAPM_GAP = 0.84       # capm to capm on one shared bottom plate
PLATE = 0.2           # bottom plate past capm, as mim() draws it
PLATE_GAP = 1.2       # bottom plates of different nets
UNRELATED = 1.4       # other met3 to a capm edge

BYPASS = 30.0
BYPASS_COLUMNS, BYPASS_ROWS = 7, 4

# rows: M3's gate bar clears the array's marks, M4 clears M3's dummy bars
ROW3 = 2 * HEAD + UNIT_L + 1.7
ROW4 = ROW3 + FINGER + 1.4
WELL_REACH = 3.16     # isolated_pwell past the row outline


def capacitor(d, box):
    """A MIM whose capm is box; returns (top met4, bottom met3)."""
    return mim(d, box.left, box.bottom, box.width, box.height)


def draw():
    d = Drawing("lna_stage2")

    # M4 cascode, the reference for everything else
    m4 = mos_row(d, 0.0, ROW4, FINGER, LENGTH, ["vcas_gate"] * 80,
                 ["x" if i % 2 == 0 else "tank" for i in range(81)],
                 buses={"order": ["x", "tank"]}, bus_height=1.8, bus_space=0.4)
    # Full-height met1 columns put 81 fF between M4's drain and source (37 fF trimmed), and
    # that much across the cascode drives Rollett K below 1 near 10 GHz in the whole amplifier.
    trim_columns(d, m4)
    centre = m4.diff.cx

    # M3 under it with shorted end dummies
    gates3 = ["src#left"] + ["gate"] * 24 + ["src#right"]
    columns3 = ["src"] + ["src" if i % 2 == 0 else "x" for i in range(25)] + ["src"]
    width3 = len(gates3) * (0.29 + LENGTH) + 0.29
    m3 = mos_row(d, centre - width3 / 2, ROW3, FINGER, LENGTH, gates3, columns3,
                 buses={"below": ["gate"], "order": ["src", "x"]}, bus_height=1.8, bus_space=0.4)
    for key, index in (("src#left", 0), ("src#right", len(columns3) - 1)):
        bar_tie(d, m3, index, m3.bars[key])

    # x node, short and wide between the two rows
    d.rect("met2", Box(m4.buses["x"].left, m3.buses["x"].bottom, m4.buses["x"].right, m4.buses["x"].top))

    # Rs2 array, one unit at each end as a shorted dummy
    pitch = UNIT_W + UNIT_GAP
    count = UNITS + 2
    array_left = centre - (count * pitch - UNIT_GAP) / 2
    heads = [res_high_po(d, array_left + k * pitch, HEAD, UNIT_W, UNIT_L, head=HEAD) for k in range(count)]
    array = Box(array_left, 0.0, array_left + count * pitch - UNIT_GAP, 2 * HEAD + UNIT_L)
    resistor_marks(d, array)
    for bottom, top in heads:
        via(d, bottom, "li", "met1")
    for _, top in heads[1:-1]:
        via(d, top, "li", "met2")
    for bottom, top in (heads[0], heads[-1]):
        via(d, top, "li", "met1")
        d.rect("met1", Box(top.left, bottom.bottom, top.right, top.top))

    # src from the top heads straight up to M3's source bus
    tops = Box(heads[1][1].left, heads[1][1].bottom, heads[-2][1].right, heads[1][1].top)
    d.rect("met1", tops)
    d.rect("met2", tops)
    source_bus = m3.buses["src"]
    d.rect("met2", Box(source_bus.left, tops.bottom, tops.right, source_bus.top))

    # gate feed: M3's bar out to the left, Rg and the coupling cap
    gate_bar = m3.bars["gate"]
    rg_left = array.left - 2.2
    rg_bottom = 0.7 + HEAD
    rg_heads = res_high_po(d, rg_left, rg_bottom, 0.35, 19.2, head=HEAD)
    resistor_marks(d, Box(rg_left, rg_bottom - HEAD, rg_left + 0.35, rg_bottom + 19.2 + HEAD))
    gate_pad = Box(rg_left - 0.6 - 1.2, gate_bar.bottom - 0.6, rg_left - 0.6, gate_bar.top + 0.4)
    via(d, gate_pad, "met1", "met4")
    d.rect("met1", Box(gate_pad.right - 0.2, tops.top + 0.2, gate_bar.left + 0.3, gate_bar.top))
    via(d, rg_heads[1], "li", "met1")
    d.rect("met1", Box(rg_left - 0.1, gate_bar.bottom - 0.3, rg_left + 0.45, rg_heads[1].top))
    via(d, rg_heads[0], "li", "met2")

    cc = Box(gate_pad.left - PLATE_GAP - PLATE - 22.0, 1.0, gate_pad.left - PLATE_GAP - PLATE, 23.0)
    cc_top, cc_bottom = capacitor(d, cc)
    d.rect("met4", Box(cc_top.right - 1.0, gate_pad.bottom, gate_pad.right, gate_pad.top))

    # cascode gate decap, one shared ground plate
    ccas = []
    right = cc_bottom.left - PLATE_GAP - PLATE
    for _ in range(2):
        box = Box(right - 22.0, 1.0, right, 23.0)
        ccas.append(capacitor(d, box))
        right = box.left - CAPM_GAP
    ccas_plate = ccas[1][1].join(ccas[0][1])
    d.rect("met3", ccas_plate)
    d.rect("met4", Box(ccas[1][0].left, ccas[1][0].bottom, ccas[0][0].right, ccas[0][0].top))

    # vcas_gate from M4's bar over the top of the strip to a pad above the decap, whose
    # plates stay on vcas, one strap away
    cascode_bar = m4.bars["vcas_gate"]
    lift = Box(cascode_bar.left, cascode_bar.bottom, cascode_bar.right, cascode_bar.top + 0.9)
    d.rect("met1", lift)
    cascode_pad = Box(ccas[0][0].right - 1.4, cascode_bar.top, ccas[0][0].right, cascode_bar.top + 0.9)
    cascode_line = Box(cascode_pad.left, cascode_bar.top, cascode_bar.right, cascode_bar.top + 0.9)
    via(d, Box(cascode_bar.left, cascode_line.bottom, cascode_bar.right, cascode_line.top), "met1", "met2")
    d.rect("met2", cascode_line)
    d.rect("met2", Box(cascode_pad.left, cascode_line.bottom, m4.diff.left - 0.6, cascode_line.bottom + 1.5))
    via(d, cascode_pad, "met2", "met4")

    # tank clamp in its isolated p-well, beside M4
    clamp_x = m4.diff.right + 1.0 + WELL_REACH
    clamp_row = mos_row(d, clamp_x, m4.diff.bottom, FINGER, LENGTH, ["tank"] * 28,
                        ["clamp" if i % 2 == 0 else "tank" for i in range(29)], lvt=True,
                        buses={"below": ["tank"], "order": ["clamp", "tank"]}, bus_height=1.8, bus_space=0.4)
    tie = clamp_row.bars["tank"]
    for net, metal in clamp_row.columns:
        if net == "tank":
            d.rect("met1", Box(metal.left, tie.bottom, metal.right, metal.bottom + 0.1))
    ptap, ntap, well = isolated_pwell(d, clamp_row.outline.grow(0.3))
    clamp_bus = clamp_row.buses["clamp"]
    d.rect("met2", Box(clamp_bus.right - 0.1, clamp_bus.bottom, ntap.right, clamp_bus.top))
    for ring in (ptap, ntap):
        via(d, Box(ring.right - TAP, clamp_bus.bottom, ring.right, clamp_bus.top), "met1", "met2")

    # tank: M4's drains through the clamp to Rdamp and C1
    tank_bus = m4.buses["tank"]
    d.rect("met2", Box(tank_bus.right - 0.1, tank_bus.bottom, clamp_row.buses["tank"].left + 0.1, tank_bus.top))
    rdamp_left = well.right + 0.48 + 0.1
    rdamp_bottom = tank_bus.top + 0.2 - HEAD - 5.25
    rdamp_heads = res_high_po(d, rdamp_left, rdamp_bottom, 0.69, 5.25, head=HEAD)
    resistor_marks(d, Box(rdamp_left, rdamp_bottom - HEAD, rdamp_left + 0.69, rdamp_bottom + 5.25 + HEAD))
    via(d, rdamp_heads[1], "li", "met2")
    tank_pad = Box(rdamp_left + 0.69 + 1.2, tank_bus.bottom, rdamp_left + 0.69 + 2.4, tank_bus.top)
    d.rect("met2", Box(clamp_row.buses["tank"].right - 0.1, tank_bus.bottom, tank_pad.right, tank_bus.top))
    via(d, tank_pad, "met2", "met4")
    via(d, Box(tank_bus.left, tank_bus.bottom, tank_pad.left, tank_bus.top), "met2", "met3")

    c1 = Box(tank_pad.right + PLATE_GAP + PLATE, 4.0, tank_pad.right + PLATE_GAP + PLATE + 20.0, 24.0)
    c1_top, c1_bottom = capacitor(d, c1)
    d.rect("met4", Box(tank_pad.left, tank_pad.bottom, c1_top.left + 1.0, tank_pad.top))

    # out: C1's bottom plate up to C2's top plate
    ledge = Box(c1_bottom.right, c1_bottom.bottom, c1_bottom.right + 1.5, c1_bottom.top)
    d.rect("met3", ledge)
    via(d, Box(c1.right + 0.5, c1.bottom, ledge.right, c1.top), "met3", "met4")
    c2 = Box(ledge.right + UNRELATED, 1.0, ledge.right + UNRELATED + 26.0, 27.0)
    c2_top, c2_bottom = capacitor(d, c2)
    out_bridge = Box(c1.right + 0.5, c1.bottom, c2_top.left + 1.0, c1.top)
    d.rect("met4", out_bridge)

    # local bypass: one ground plate and one vdd sheet over 28 units
    bypass_pitch = BYPASS + CAPM_GAP
    bypass_left = ccas[1][1].left + PLATE
    bypass_bottom = c2.top + CAPM_GAP
    units = []
    for row in range(BYPASS_ROWS):
        for column in range(BYPASS_COLUMNS):
            x = bypass_left + column * bypass_pitch
            y = bypass_bottom + row * bypass_pitch
            units.append(capacitor(d, Box(x, y, x + BYPASS, y + BYPASS)))
    sheet = units[0][0].join(units[-1][0])
    plate = units[0][1].join(units[-1][1])
    d.rect("met4", sheet)
    d.rect("met3", plate)
    d.rect("met3", Box(plate.left, c2_bottom.top - 0.1, plate.right, plate.bottom + 0.1))

    # Magic's LU.2 wants a p-tap within 15 um of every n-diffusion, and the ring is 20 um
    # from M4. A tap strip above M4 goes up to the ground plate.
    strip = Box(m4.diff.left - 0.3, lift.top + 0.25, m4.diff.right + 0.3, lift.top + 0.85)
    d.rect("tap", strip)
    d.rect("psdm", strip.grow(0.125))
    cut_array(d, "licon", strip.grow(-0.12), 0.17, 0.17)
    via(d, strip, "li", "met3")
    d.rect("met3", Box(strip.left, strip.bottom, strip.right, plate.bottom + 0.1))

    # Rdamp's supply end up into the vdd sheet
    via(d, rdamp_heads[0], "li", "met4")
    d.rect("met4", Box(rdamp_left - 0.4, rdamp_heads[0].bottom, rdamp_left + 1.09, sheet.bottom + 1.0))

    # ground ring round the leaf
    inner = d.bbox().grow(1.0)
    ring = tap_ring(d, inner)

    # leads out over the ring
    d.rect("met1", Box(array.left, inner.bottom - 0.1, array.right, HEAD))
    vbias = d.rect("met2", Box(rg_left - 0.2, ring.bottom, rg_left + 0.55, rg_heads[0].top))
    in_lead = d.rect("met3", Box(cc_bottom.cx - 3.0, ring.bottom, cc_bottom.cx + 3.0, cc_bottom.bottom + 0.1))
    clamp_lead = d.rect("met2", Box(ntap.right - 1.0, ring.bottom, ntap.right, clamp_bus.top))
    tank_lead = d.rect("met4", Box(tank_pad.left, ring.bottom, tank_pad.right, tank_pad.top))
    out_lead = d.rect("met4", Box(out_bridge.left, ring.bottom, ledge.right + 0.5, out_bridge.bottom + 0.5))

    # ground plates down to the ring
    left_side = Box(ring.left, inner.bottom, inner.left, inner.top)
    right_side = Box(inner.right, inner.bottom, ring.right, inner.top)
    top_side = Box(ring.left, inner.top, ring.right, ring.top)
    bottom_side = Box(ring.left, ring.bottom, ring.right, inner.bottom)
    d.rect("met3", Box(ring.left, plate.bottom, plate.left + 0.1, ring.top))
    d.rect("met3", Box(plate.right - 0.1, plate.bottom, ring.right, ring.top))
    d.rect("met3", Box(ring.left, plate.top - 0.1, ring.right, ring.top))
    via(d, Box(left_side.left, plate.bottom, left_side.right, inner.top - 0.5), "met1", "met3")
    via(d, Box(right_side.left, plate.bottom, right_side.right, inner.top - 0.5), "met1", "met3")
    via(d, top_side, "met1", "met3")
    d.rect("met3", Box(ring.left, ccas_plate.bottom, ccas_plate.left + 0.1, ccas_plate.top))
    via(d, Box(left_side.left, ccas_plate.bottom, left_side.right, ccas_plate.top), "met1", "met3")
    d.rect("met3", Box(ccas_plate.left, ring.bottom, ccas_plate.right, ccas_plate.bottom + 0.1))
    via(d, Box(ccas_plate.left, bottom_side.bottom, ccas_plate.right, bottom_side.top), "met1", "met3")
    d.rect("met3", Box(c2_bottom.left, ring.bottom, c2_bottom.right, c2_bottom.bottom + 0.1))
    via(d, Box(c2_bottom.left, bottom_side.bottom, c2_bottom.right, bottom_side.top), "met1", "met3")
    ground = Box(array.left, bottom_side.bottom, array.right, HEAD)
    via(d, ground, "met1", "met2")

    # ports
    d.pin("met3", Box(in_lead.left, ring.bottom, in_lead.right, ring.bottom + 1.0), "in")
    d.pin("met2", Box(vbias.left, ring.bottom, vbias.right, ring.bottom + 1.0), "vbias")
    d.pin("met4", Box(cascode_pad.left, ccas[0][0].top - 1.0, cascode_pad.right, ccas[0][0].top), "vcas")
    d.pin("met4", cascode_pad, "vcas_gate")
    d.pin("met4", Box(tank_lead.left, ring.bottom, tank_lead.right, ring.bottom + 1.0), "tank")
    d.pin("met4", Box(out_lead.left, ring.bottom, out_lead.right, ring.bottom + 1.0), "out")
    d.pin("met4", Box(sheet.left, sheet.top - 2.0, sheet.left + 2.0, sheet.top), "vdd")
    d.pin("met2", Box(clamp_lead.left, ring.bottom, clamp_lead.right, ring.bottom + 1.0), "clamp")
    d.pin("met2", ground, "gnd")
    return d
