"""lna_decap: the bulk MIM bank and the R-C pairs that damp the supply bond."""

from prims import Box, Drawing, mim, res_high_po, resistor_marks, tap_ring, via

UNIT = 30.0          # capm side
COLUMN = 31.0        # unit pitch, plates merged into one gnd sheet per row
COLUMNS = 23
ROWS = 6
DAMPED = 110         # R-C pairs; the other 28 units are the bulk bank
CHANNEL = 10.6       # resistor channel below each row
RES_W, RES_L, HEAD = 5.73, 3.95, 2.2


def draw():
    drawing = Drawing("lna_decap")
    row_pitch = UNIT + 0.4 + CHANNEL
    width = COLUMNS * COLUMN
    unit = 0

    for row in range(ROWS):
        base = row * row_pitch
        plate_bottom = base + CHANNEL

        # vdd bus along the channel floor, under the row below's plates
        bus = drawing.rect("met2", Box(-4.0, base, width + 1.0, base + 1.6))

        for column in range(COLUMNS):
            x = column * COLUMN
            top, _ = mim(drawing, x + 0.2, plate_bottom + 0.2, UNIT, UNIT)
            centre = x + 0.2 + UNIT / 2

            # landing for the top plate, 1.4 um clear of the gnd sheet
            landing = Box(centre - RES_W / 2, plate_bottom - 1.4 - HEAD, centre + RES_W / 2, plate_bottom - 1.4)
            drawing.rect("met4", Box(landing.left, landing.bottom, landing.right, top.bottom + 1.0))

            if unit < DAMPED:
                # damping resistor from the vdd bus up to the landing
                body_bottom = landing.bottom - RES_L
                bottom_head, top_head = res_high_po(drawing, landing.left, body_bottom, RES_W, RES_L, head=HEAD)
                resistor_marks(drawing, Box(landing.left, body_bottom - HEAD, landing.right, landing.top))
                via(drawing, top_head, "li", "met4")
                via(drawing, bottom_head, "li", "met2")
                drawing.rect("met2", Box(bottom_head.left, bus.bottom, bottom_head.right, bottom_head.top))
            else:
                # bulk unit: top plate straight to the vdd bus
                strap = Box(landing.left, bus.bottom, landing.right, landing.top)
                drawing.rect("met2", strap)
                via(drawing, Box(landing.left, landing.bottom, landing.right, landing.top), "met2", "met4")
            unit += 1

        # gnd sheet of the row's bottom plates
        drawing.rect("met3", Box(0.0, plate_bottom, width, plate_bottom + UNIT + 0.4))

    # gnd spine joining the rows' sheets, and vdd spine joining the buses
    height = ROWS * row_pitch
    spine = drawing.rect("met3", Box(width, CHANNEL, width + 3.0, height))
    vdd_spine = drawing.rect("met2", Box(-4.0, 0.0, -2.0, height - UNIT))

    # substrate ring on gnd, tied to the spine
    ring = tap_ring(drawing, Box(-5.5, -1.0, width + 4.5, height + 1.0))
    side = Box(width + 4.5, CHANNEL, width + 4.91, height)
    drawing.rect("met3", Box(spine.left, side.bottom, side.right, side.top))
    via(drawing, side, "met1", "met3")

    drawing.pin("met2", Box(vdd_spine.left, vdd_spine.bottom, vdd_spine.right, vdd_spine.bottom + 2.0), "vdd")
    drawing.pin("met3", Box(spine.left, spine.top - 3.0, spine.right, spine.top), "gnd")
    return drawing
