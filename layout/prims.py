"""Device primitives for the LNA leaves, drawn with klayout.db in um on the 5 nm grid."""

import math
import pathlib

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "boundary": (235, 4),
}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, spacing and the metal enclosures (below, above) of each via
CUTS = {
    ("li", "met1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("met1", "met2"): ("via", 0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.085, 0.085),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.09, 0.065),
}
STACK = ["li", "met1", "met2", "met3", "met4"]

# MOS geometry
SD = 0.29          # source/drain column, 0.06 + licon + 0.06
ENDCAP = 0.13      # poly past diffusion
BAR_GAP = 0.35     # diffusion edge to gate bar, clears an opposite finger's endcap by 0.22
BAR = 0.35         # gate bar height, licon + 0.09 each side
TAP = 0.41         # tap ring width

POLY_SPACE = 0.21

# poly heads at a finger's free end, offsets from the diffusion edge
HEAD_POLY = 0.11   # head poly starts past the 0.075 poly to diffusion spacing
HEAD_CUT = 0.19    # first licon, poly licon to diffusion 0.19


def snap(value):
    return round(value / 0.005) * 0.005


class Box:
    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def cx(self):
        return (self.left + self.right) / 2

    @property
    def cy(self):
        return (self.bottom + self.top) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def join(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def __repr__(self):
        return f"Box({self.left:.3f}, {self.bottom:.3f}, {self.right:.3f}, {self.top:.3f})"


class Drawing:
    """One leaf's top cell, with shapes given in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self._index = {}

    def layer(self, key, table=LAYERS):
        spec = table[key]
        if (spec, id(table)) not in self._index:
            self._index[(spec, id(table))] = self.layout.layer(*spec)
        return self._index[(spec, id(table))]

    def rect(self, key, box, table=LAYERS):
        shape = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        if shape.width() <= 0 or shape.height() <= 0:
            raise ValueError(f"{self.name}: empty {key} rectangle {box}")
        self.cell.shapes(self.layer(key, table)).insert(shape)
        return box

    def pin(self, metal, box, net):
        """A port: its metal, the pin shape and the label in the top cell."""
        self.rect(metal, box)
        self.rect(metal, box, PINS)
        for table in (PINS, TEXTS):
            text = db.DText(net, db.DTrans(db.DVector(snap(box.cx), snap(box.cy))))
            self.cell.shapes(self.layer(metal, table)).insert(text)

    def bbox(self):
        box = self.cell.dbbox()
        return Box(box.left, box.bottom, box.right, box.top)

    def write(self, path, boundary=True):
        if boundary:
            self.rect("boundary", self.bbox())
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# Cuts and vias

def cut_array(drawing, cut, box, size, space, margin=0.0):
    """Cuts of one size, centred in box less margin, as many as fit."""
    inner = box.grow(-margin)
    pitch = size + space
    columns = max(1, int(math.floor((inner.width - size) / pitch + 1e-6)) + 1)
    rows = max(1, int(math.floor((inner.height - size) / pitch + 1e-6)) + 1)
    if inner.width < size - 1e-6 or inner.height < size - 1e-6:
        raise ValueError(f"{drawing.name}: no room for {cut} in {box}")
    x0 = snap(inner.cx - ((columns - 1) * pitch + size) / 2)
    y0 = snap(inner.cy - ((rows - 1) * pitch + size) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * pitch, y0 + j * pitch
            drawing.rect(cut, Box(x, y, x + size, y + size))
    return Box(x0, y0, x0 + (columns - 1) * pitch + size, y0 + (rows - 1) * pitch + size)


def via(drawing, box, lower, upper):
    """Every cut between two metals over box, with both metals drawn to box."""
    start, stop = STACK.index(lower), STACK.index(upper)
    for below, above in zip(STACK[start:stop], STACK[start + 1:stop + 1]):
        cut, size, space, enclosure_below, enclosure_above = CUTS[(below, above)]
        margin = max(enclosure_below, enclosure_above)
        cut_array(drawing, cut, box, size, space, margin)
        drawing.rect(below, box)
        drawing.rect(above, box)
    return box


# MOS finger rows

class Row:
    """Positions that a leaf wires to: columns (S/D met1), gate bars and the body."""

    def __init__(self):
        self.columns = []      # (net, Box of met1)
        self.bars = {}         # net -> Box of the met1 bar
        self.heads = {}        # net -> Box of the met1 strap over its heads
        self.diff = None
        self.outline = None


def mos_row(drawing, x, y, width, length, gates, columns, kind="n", lvt=False,
            buses=None, bus_height=0.6, bus_space=0.3, heads=None):
    """One diffusion strip of fingers, left to right.

    gates holds each finger's net and columns each source/drain's (one more). The
    fingers of one gate name are strapped by one bar above the row, or below it where
    the name is listed in buses["below"]. A name such as "s#left" gives net s a bar of
    its own. buses["order"] lists the column nets that get a met2 bus over the
    diffusion, bottom up, each joined by via1 to its own columns.

    heads maps a gate net to a number of licon rows. Its fingers are then contacted at
    their free end too, by poly heads that neighbouring fingers of the net share, and
    one met1 strap over the heads (row.heads[net]). The bars on that side move out past
    the heads, and two neighbouring fingers of one of those bars share one wide lead.
    """
    if len(columns) != len(gates) + 1:
        raise ValueError("a row needs one more column than gates")
    row = Row()
    pitch = SD + length
    total = len(gates) * pitch + SD
    diff = Box(x, y, x + total, y + width)
    row.diff = drawing.rect("diff", diff)
    implant = "nsdm" if kind == "n" else "psdm"
    drawing.rect(implant, diff.grow(0.125))
    below = set((buses or {}).get("below", ()))

    # source and drain columns
    for i, net in enumerate(columns):
        cx = x + i * pitch
        column = Box(cx, y, cx + SD, y + width)
        licons = cut_array(drawing, "licon", column.grow(-0.06), 0.17, 0.17)
        strip = drawing.rect("li", licons.grow(0.0, 0.08))
        mcons = cut_array(drawing, "mcon", strip, 0.17, 0.19)
        metal = drawing.rect("met1", mcons.grow(0.045, 0.06))
        row.columns.append((net, metal))

    # gates and their bars; the other bars on the heads' side move out past the heads
    heads = heads or {}
    heads_above = any(net in below for net in heads)
    if heads and heads_above != all(net in below for net in heads):
        raise ValueError(f"{drawing.name}: heads on both sides of one row")
    moved = max([_head_depth(rows) for rows in heads.values()], default=0.0) + POLY_SPACE
    spans = {}
    for i, net in enumerate(gates):
        gx = x + SD + i * pitch
        spans.setdefault(net, []).append(gx)
    for net, xs in spans.items():
        lifted = bool(heads) and net not in heads and (net in below) != heads_above
        gap = moved if lifted else BAR_GAP
        if net in below:
            top = y - gap
            bar = Box(min(xs) - 0.11, top - BAR, max(xs) + length + 0.11, top)
        else:
            bottom = y + width + gap
            bar = Box(min(xs) - 0.11, bottom, max(xs) + length + 0.11, bottom + BAR)
        drawing.rect("poly", bar)
        for gx in xs:
            end = HEAD_POLY + 0.01 if net in heads else ENDCAP
            if net in below:
                drawing.rect("poly", Box(gx, bar.top - 0.01, gx + length, y + width + end))
            else:
                drawing.rect("poly", Box(gx, y - end, gx + length, bar.bottom + 0.01))
        if lifted:
            # neighbouring fingers share one lead past the heads
            for first, last in [run for run in _runs(xs, pitch) if run[1] > run[0]]:
                if net in below:
                    drawing.rect("poly", Box(first, bar.top - 0.01, last + length, y - ENDCAP))
                else:
                    drawing.rect("poly", Box(first, y + width + ENDCAP, last + length, bar.bottom + 0.01))
        licons = cut_array(drawing, "licon", bar.grow(-0.08, -0.09), 0.17, 0.17)
        strap = drawing.rect("li", licons.grow(0.08))
        drawing.rect("npc", bar.grow(0.1, 0.05))
        mcons = cut_array(drawing, "mcon", strap.grow(-0.03, 0.0), 0.17, 0.19)
        metal = drawing.rect("met1", mcons.grow(0.06, 0.08))
        row.bars[net] = metal

    # poly heads at the free ends
    for net, rows in heads.items():
        if heads_above:
            keep = max(metal.top for _, metal in row.columns) + 0.14
            row.heads[net] = _heads(drawing, spans[net], pitch, length, rows, y + width, 1, keep)
        else:
            keep = min(metal.bottom for _, metal in row.columns) - 0.14
            row.heads[net] = _heads(drawing, spans[net], pitch, length, rows, y, -1, keep)

    # One npc over the heads and the moved bars, whose own npc would sit closer than npc.2's 0.27 um
    if heads:
        reach = list(row.heads.values()) + [bar for net, bar in row.bars.items()
                                            if net not in heads and (net in below) != heads_above]
        left, right = min(box.left for box in reach) - 0.1, max(box.right for box in reach) + 0.1
        if heads_above:
            drawing.rect("npc", Box(left, y + width + HEAD_CUT - 0.1, right, y + width + moved + BAR + 0.05))
        else:
            drawing.rect("npc", Box(left, y - moved - BAR - 0.05, right, y - HEAD_CUT + 0.1))

    gate_area = Box(x + SD, y - ENDCAP, x + total - SD, y + width + ENDCAP)
    if lvt:
        drawing.rect("lvtn", gate_area.grow(0.18).join(diff.grow(0.18, 0.0)))

    # met2 buses over the diffusion, one per listed net
    order = [net for net in (buses or {}).get("order", ())]
    row.buses = {}
    if order:
        stride = bus_height + bus_space
        first = y + (width - (len(order) * stride - bus_space)) / 2
        if first < y + 0.1:
            raise ValueError(f"{drawing.name}: {len(order)} buses do not fit a {width} um finger")
        for k, net in enumerate(order):
            bus = Box(x - 0.3, first + k * stride, x + total + 0.3, first + k * stride + bus_height)
            drawing.rect("met2", bus)
            row.buses[net] = bus
            for column_net, metal in row.columns:
                if column_net == net:
                    spot = Box(metal.left, bus.bottom, metal.right, bus.top)
                    cut_array(drawing, "via", spot, 0.15, 0.17, margin=0.055)
    row.outline = diff.join(gate_area)
    for bar in list(row.bars.values()) + list(row.heads.values()):
        row.outline = row.outline.join(bar)
    return row


def _runs(xs, pitch):
    """Fingers one pitch apart, as (first, last) left edges; a lone finger is a run of one."""
    runs = []
    for gx in sorted(xs):
        if runs and abs(gx - runs[-1][1] - pitch) < 1e-6:
            runs[-1][1] = gx
        else:
            runs.append([gx, gx])
    return [tuple(run) for run in runs]


def _head_depth(rows):
    """Far edge of a head's poly from the diffusion: the last licon row and 0.08 um."""
    return HEAD_CUT + 0.34 * rows - 0.17 + 0.08


def _heads(drawing, xs, pitch, length, rows, edge, direction, keep):
    """Contacted poly heads past edge (direction 1 up, -1 down), one per run of
    neighbouring fingers, and the met1 strap over their mcons, which must stay beyond
    keep to clear the columns' met1. The strap is kept that narrow because it lies over
    the leads of the other gate."""
    def span(near, far):
        low, high = edge + direction * near, edge + direction * far
        return min(low, high), max(low, high)

    straps = []
    for first, last in _runs(xs, pitch):
        # a lone finger widens to one licon with 0.05 um each side, a shared head by 0.01 um
        grow = 0.06 if first == last else 0.01
        low, high = span(HEAD_POLY, _head_depth(rows))
        head = drawing.rect("poly", Box(first - grow, low, last + length + grow, high))
        low, high = span(HEAD_CUT, _head_depth(rows) - 0.08)
        licons = cut_array(drawing, "licon", Box(head.left + 0.05, low, head.right - 0.05, high), 0.17, 0.17)
        pad = drawing.rect("li", licons.grow(0.08, 0.0))
        mcons = cut_array(drawing, "mcon", pad, 0.17, 0.19)
        straps.append(mcons.grow(0.06))
    strap = Box(min(box.left for box in straps), min(box.bottom for box in straps),
                max(box.right for box in straps), max(box.top for box in straps))
    if (strap.bottom < keep) if direction > 0 else (strap.top > keep):
        raise ValueError(f"{drawing.name}: the columns' met1 leaves no room for a strap over {rows} licon rows")
    return drawing.rect("met1", strap)


def trim_columns(drawing, row, spans=None):
    """Cut each column's met1 and mcons back to the span of its own net's bus, which
    lowers the capacitance between neighbouring columns. The li strip still contacts
    the whole finger. spans may give a net several buses, one metal piece each. Returns
    every column's net and pieces."""
    spans = spans or {net: [bus] for net, bus in row.buses.items()}
    trimmed = []
    shapes = {key: drawing.cell.shapes(drawing.layer(key)) for key in ("met1", "mcon")}
    for index, (net, metal) in enumerate(row.columns):
        area = db.DBox(metal.left, metal.bottom, metal.right, metal.top).enlarged(0.002)
        for layer in shapes.values():
            for shape in [shape for shape in layer.each_overlapping(area) if shape.dbbox().inside(area)]:
                layer.erase(shape)
        pieces = []
        for bus in spans[net]:
            span = Box(metal.left, bus.bottom - 0.1, metal.right, bus.top + 0.1)
            strip = Box(metal.left + 0.045, span.bottom + 0.06, metal.right - 0.045, span.top - 0.06)
            mcons = cut_array(drawing, "mcon", strip, 0.17, 0.19)
            pieces.append(drawing.rect("met1", Box(metal.left, mcons.bottom - 0.06, metal.right, mcons.top + 0.06)))
        row.columns[index] = (net, pieces[0])
        trimmed.append((net, pieces))
    return trimmed


def bar_tie(drawing, row, column, bar):
    """A met1 strip from a source/drain column to a gate bar above or below it."""
    metal = row.columns[column][1]
    if metal.right < bar.left or metal.left > bar.right:
        # a long gate's bar starts past the end column's metal
        drawing.rect("met1", Box(min(metal.left, bar.left), bar.bottom, max(metal.right, bar.right), bar.top))
    if bar.bottom > metal.top:
        return drawing.rect("met1", Box(metal.left, metal.top - 0.1, metal.right, bar.top))
    return drawing.rect("met1", Box(metal.left, bar.bottom, metal.right, metal.bottom + 0.1))


# Wells and taps

def tap_strip(drawing, box, kind):
    """A straight tap with licon, li and met1 along it."""
    drawing.rect("tap", box)
    drawing.rect("nsdm" if kind == "n" else "psdm", box.grow(0.125))
    drawing.rect("li", box)
    drawing.rect("met1", box)
    cut_array(drawing, "licon", box.grow(-0.12), 0.17, 0.17)
    cut_array(drawing, "mcon", box.grow(-0.12), 0.17, 0.19)
    return box


def tap_ring(drawing, inner, kind="p", width=TAP):
    """A tap ring outside inner, with licon, li and met1 all round; returns its met1 outer box."""
    implant = "psdm" if kind == "p" else "nsdm"
    outer = inner.grow(width)
    sides = [Box(outer.left, outer.bottom, outer.right, inner.bottom),
             Box(outer.left, inner.top, outer.right, outer.top),
             Box(outer.left, inner.bottom, inner.left, inner.top),
             Box(inner.right, inner.bottom, outer.right, inner.top)]
    for side in sides:
        drawing.rect("tap", side)
        drawing.rect("li", side)
        drawing.rect("met1", side)
    for side in sides[:2]:
        cut_array(drawing, "licon", side.grow(-0.12, -0.12), 0.17, 0.17)
        cut_array(drawing, "mcon", side.grow(-0.12, -0.12), 0.17, 0.19)
    for side in sides[2:]:
        trimmed = Box(side.left, side.bottom + 0.3, side.right, side.top - 0.3)
        cut_array(drawing, "licon", trimmed.grow(-0.12, 0.0), 0.17, 0.17)
        cut_array(drawing, "mcon", trimmed.grow(-0.12, 0.0), 0.17, 0.19)
    ring = Box(outer.left, outer.bottom, outer.right, outer.top)
    drawing.rect(implant, Box(outer.left - 0.125, outer.bottom - 0.125, outer.right + 0.125, inner.bottom + 0.125))
    drawing.rect(implant, Box(outer.left - 0.125, inner.top - 0.125, outer.right + 0.125, outer.top + 0.125))
    drawing.rect(implant, Box(outer.left - 0.125, inner.bottom, inner.left + 0.125, inner.top))
    drawing.rect(implant, Box(inner.right - 0.125, inner.bottom, outer.right + 0.125, inner.top))
    return ring


def nwell_around(drawing, inner, margin=0.5):
    """An n-well over inner with its n-tap ring; returns the tap ring's outer box."""
    ring = tap_ring(drawing, inner.grow(margin), kind="n")
    drawing.rect("nwell", ring.grow(0.18))
    return ring


def isolated_pwell(drawing, inner, margin=0.5):
    """A p-well over deep n-well: the p-tap ring at inner + margin and the n-well ring
    that closes the deep n-well round it. Returns the outer boxes of the p-tap ring,
    the n-tap ring and the n-well."""
    ptap = tap_ring(drawing, inner.grow(margin), kind="p")
    hole = ptap.grow(0.3)
    well_in = 1.2
    ntap_inner = hole.grow(0.27)
    ntap = tap_ring(drawing, ntap_inner, kind="n")
    outer = ntap.grow(0.3).join(hole.grow(well_in + 0.45))
    drawing.rect("nwell", Box(outer.left, outer.bottom, outer.right, hole.bottom))
    drawing.rect("nwell", Box(outer.left, hole.top, outer.right, outer.top))
    drawing.rect("nwell", Box(outer.left, hole.bottom, hole.left, hole.top))
    drawing.rect("nwell", Box(hole.right, hole.bottom, outer.right, hole.top))
    drawing.rect("dnwell", outer.grow(-0.45))
    return ptap, ntap, outer


# Poly resistor

def res_high_po(drawing, x, y, width, length, head=2.2):
    """A vertical res_high_po with its body of exactly width x length from y up.
    Returns the li boxes of the bottom and top heads."""
    body = Box(x, y, x + width, y + length)
    poly = Box(x, y - head, x + width, y + length + head)
    drawing.rect("poly", poly)
    drawing.rect("polyres", body)
    heads = []
    for low, high in ((y - head, y), (y + length, y + length + head)):
        slot = Box(x + 0.08, low + 0.1, x + width - 0.08, high - 0.1)
        count = max(1, int(math.floor((slot.width - 0.19) / 0.36 + 1e-6)) + 1)
        x0 = snap(slot.cx - ((count - 1) * 0.36 + 0.19) / 2)
        for k in range(count):
            drawing.rect("licon", Box(x0 + k * 0.36, slot.bottom, x0 + k * 0.36 + 0.19, slot.top))
        li = drawing.rect("li", Box(x, low, x + width, high))
        heads.append(li)
    return heads


def res_high_po_across(drawing, x, y, width, length, head=2.2):
    """A horizontal res_high_po with its body of exactly length x width from x right.
    Returns the li boxes of the left and right heads."""
    body = Box(x, y, x + length, y + width)
    drawing.rect("poly", Box(x - head, y, x + length + head, y + width))
    drawing.rect("polyres", body)
    heads = []
    for low, high in ((x - head, x), (x + length, x + length + head)):
        slot = Box(low + 0.1, y + 0.08, high - 0.1, y + width - 0.08)
        count = max(1, int(math.floor((slot.height - 0.19) / 0.36 + 1e-6)) + 1)
        y0 = snap(slot.cy - ((count - 1) * 0.36 + 0.19) / 2)
        for k in range(count):
            drawing.rect("licon", Box(slot.left, y0 + k * 0.36, slot.right, y0 + k * 0.36 + 0.19))
        heads.append(drawing.rect("li", Box(low, y, high, y + width)))
    return heads


def resistor_marks(drawing, box):
    """rpm, psdm and npc over one resistor or an array of them.

    A lone 0.35 or 0.69 um resistor is widened about its centre, since rpm must be
    at least 1.27 um wide (rpm.1a)."""
    box = box.grow(max(0.0, 0.9 - box.width) / 2, max(0.0, 0.9 - box.height) / 2)
    drawing.rect("rpm", box.grow(0.2))
    drawing.rect("psdm", box.grow(0.2))
    drawing.rect("npc", box.grow(0.2))


# MIM capacitor

def mim(drawing, x, y, width, length, pitch=1.0):
    """One cap_mim_m3_1 of capm width x length at (x, y). Returns (top met4, bottom met3)."""
    capm = Box(x, y, x + width, y + length)
    drawing.rect("capm", capm)
    bottom = drawing.rect("met3", capm.grow(0.2))
    top = drawing.rect("met4", capm.grow(-0.1))
    inner = capm.grow(-0.2)
    count_x = max(1, int(math.floor((inner.width - 0.2) / pitch + 1e-6)) + 1)
    count_y = max(1, int(math.floor((inner.height - 0.2) / pitch + 1e-6)) + 1)
    x0 = snap(inner.cx - ((count_x - 1) * pitch + 0.2) / 2)
    y0 = snap(inner.cy - ((count_y - 1) * pitch + 0.2) / 2)
    for i in range(count_x):
        for j in range(count_y):
            drawing.rect("via3", Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + 0.2, y0 + j * pitch + 0.2))
    return top, bottom
