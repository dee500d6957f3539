# SKY130 drawing functions for the ARONA layouts

import math
import os

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "poly_res": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "boundary": (235, 4),
}
LABEL_PURPOSE = 5
METALS = ["li", "m1", "m2", "m3", "m4"]

# Cut between a metal and the one above: (layer, size, space, enclosure in the box).
# The enclosure covers the larger of the two metals' rules on every side.
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.06),
    "m1": ("via1", 0.15, 0.17, 0.085),
    "m2": ("via2", 0.20, 0.20, 0.085),
    "m3": ("via3", 0.20, 0.20, 0.09),
}

GRID = 0.005

# MOS finger row
SD_END = 0.31       # end strip: 0.06 diffusion overlap, 0.17 contact, 0.08 to poly
SD_INNER = 0.33     # shared strip between two gates
LICON = 0.17
ENDCAP = 0.13
BAR_GAP = 0.16      # diffusion to the poly gate bar, so its contacts clear p+ diffusion by 0.235
BAR = 0.33          # poly gate bar height
SIDE_TAP = 0.34     # diffusion to a body tap stripe
TAP_WIDTH = 0.41    # body tap stripe, 0.12 um round its contacts


def snap(value):
    return round(value / GRID) * GRID


def box(x0, y0, x1, y1):
    return db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def grown(area, margin):
    return db.DBox(area.left - margin, area.bottom - margin, area.right + margin, area.top + margin)


class Pen:
    """Draws boxes into a cell through a placement (rotation, mirror, offset)."""

    def __init__(self, cell, x=0.0, y=0.0, rotation=0, mirror=False):
        self.cell = cell
        self.layout = cell.layout()
        self.trans = db.DCplxTrans(1.0, rotation, mirror, db.DVector(snap(x), snap(y)))

    def at(self, x, y, rotation=0, mirror=False):
        return Pen(self.cell, x, y, rotation, mirror)

    def layer(self, name):
        number, purpose = LAYERS[name]
        return self.layout.layer(number, purpose)

    def rect(self, name, x0, y0, x1, y1):
        placed = box(x0, y0, x1, y1).transformed(self.trans)
        self.cell.shapes(self.layer(name)).insert(placed)
        return placed

    def place(self, area):
        return area.transformed(self.trans)


def cut_row(length, size, space, margin):
    """Number of cuts and offset of the first one, centred along a length."""
    count = max(0, int(math.floor((length - 2 * margin + space) / (size + space) + 1e-9)))
    used = count * size + (count - 1) * space if count else 0.0
    return count, snap((length - used) / 2)


def cuts(pen, name, x0, y0, x1, y1, size, space, margin_x, margin_y=None):
    """Fill a box with an array of square cuts, centred, at least the margins from its edges."""
    margin_y = margin_x if margin_y is None else margin_y
    nx, ox = cut_row(x1 - x0, size, space, margin_x)
    ny, oy = cut_row(y1 - y0, size, space, margin_y)
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for {name} in ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
    for i in range(nx):
        for j in range(ny):
            left = snap(x0 + ox + i * (size + space))
            bottom = snap(y0 + oy + j * (size + space))
            pen.rect(name, left, bottom, left + size, bottom + size)
    return nx * ny


def via_stack(pen, x0, y0, x1, y1, bottom, top):
    """Metal on every level from bottom to top over one box, with cut arrays between them."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for level in levels:
        pen.rect(level, x0, y0, x1, y1)
    for level in levels[:-1]:
        name, size, space, margin = CUTS[level]
        cuts(pen, name, x0, y0, x1, y1, size, space, margin)
    return pen.place(box(x0, y0, x1, y1))


def strip_vias(pen, strip, y0, y1):
    """Via 1 cuts up a finger row's metal 1 strip between two heights, with metal 2 over them."""
    cuts(pen, "via1", strip.left, y0, strip.right, y1, 0.15, 0.17, 0.055, 0.085)
    return pen.rect("m2", strip.left - 0.03, y0, strip.right + 0.03, y1)


def band(pen, strips, y0, y1, west=None, east=None):
    """Via 1 on every listed strip between two heights, under one metal 2 band from the westmost strip
    (or west) to the eastmost one (or east)."""
    for strip in strips:
        strip_vias(pen, strip, y0, y1)
    left = min(strip.left for strip in strips) - 0.03 if west is None else west
    right = max(strip.right for strip in strips) + 0.03 if east is None else east
    return pen.rect("m2", left, y0, right, y1)


def pad(pen, x, y, bottom="m1", top="m2", size=0.4):
    """A square via stack centred on a point."""
    return via_stack(pen, x - size / 2, y - size / 2, x + size / 2, y + size / 2, bottom, top)


class Row:
    """Where a finger row put its diffusion, its source and drain strips and its gate bars."""

    def __init__(self, diff, strips, gates, extent):
        self.diff = diff
        self.strips = strips
        self.gates = gates
        self.extent = extent


def row_width(w, l, nf):
    """Diffusion length of a row from mos_row."""
    return 2 * SD_END + nf * l + (nf - 1) * SD_INNER


def gate_bar(pen, left, right, base, margin=0.08, cover=True):
    """A poly gate bar BAR high from left to right at height base, contacted up to metal 1 with its
    contacts at least margin from the bar's ends; returns the metal 1. With cover the local
    interconnect and metal 1 run the bar's whole length, otherwise only over the contacts."""
    pen.rect("poly", left, base, right, base + BAR)
    count, offset = cut_row(right - left, LICON, 0.17, margin)
    first = left + offset
    last = first + count * LICON + (count - 1) * 0.17
    for i in range(count):
        x = snap(first + i * 0.34)
        pen.rect("licon", x, base + 0.08, x + LICON, base + 0.08 + LICON)
    pen.rect("npc", first - 0.1, base - 0.02, last + 0.1, base + BAR + 0.02)
    low, high = first - 0.08, last + 0.08
    if cover:
        low, high = min(low, left), max(high, right)
    pen.rect("li", low, base + 0.08, high, base + 0.08 + LICON)
    cuts(pen, "mcon", low, base + 0.08, high, base + 0.08 + LICON, 0.17, 0.19, 0.06, 0.0)
    return pen.rect("m1", low, base + 0.05, high, base + 0.28)


def contact_strips(pen, centres, w, shorts=()):
    """Source and drain strips of a finger row of width w at the given centres: contacts, local
    interconnect and a metal 1 strip 0.26 um wide each, shortened as mos_row's short says.
    Returns the metal 1 strips."""
    licons, licon_first = cut_row(w, LICON, 0.17, 0.1)
    licon_last = licon_first + licons * LICON + (licons - 1) * 0.17
    mcons, mcon_first = cut_row(w, 0.17, 0.19, 0.1)
    mcon_last = mcon_first + mcons * 0.17 + (mcons - 1) * 0.19
    strips = []
    for index, centre in enumerate(centres):
        for i in range(licons):
            bottom_cut = snap(licon_first + i * 0.34)
            pen.rect("licon", centre - 0.085, bottom_cut, centre + 0.085, bottom_cut + LICON)
        pen.rect("li", centre - 0.085, min(licon_first - 0.08, mcon_first), centre + 0.085,
                 max(licon_last + 0.08, mcon_last))
        placed = [snap(mcon_first + i * 0.36) for i in range(mcons)]
        for first, low, high in shorts:
            if index >= first and (index - first) % 2 == 0:
                placed = [cut for cut in placed if cut >= low - 1e-6 and cut + 0.17 <= high + 1e-6]
        for bottom_cut in placed:
            pen.rect("mcon", centre - 0.085, bottom_cut, centre + 0.085, bottom_cut + 0.17)
        strips.append(pen.rect("m1", centre - 0.13, placed[0] - 0.06, centre + 0.13, placed[-1] + 0.23))
    return strips


def mos_row(pen, w, l, nf, kind="nfet", vt="", gate="top", well=False, dummy="", short=None):
    """Fingers of width w and length l with shared diffusion, from the pen's origin (diffusion corner).

    Strip i (0 to nf) is a source or drain with contacts, local interconnect and a metal 1
    strip 0.26 um wide. The gate fingers join in a poly bar above, below or on both sides,
    contacted up to metal 1. A dummy finger ("first", "last" or "both") stays off the bar: its
    poly ends in a contacted pad on the other side, tied by local interconnect to the strips on
    either side of it, so that its gate, source and drain are one net. short = (first, y0, y1) keeps the
    metal 1 of strips first, first + 2, ... to a band between two heights, so that a drain couples less
    to its gates and neighbours; local interconnect still runs the whole finger. A list of such
    tuples shortens the sources and the drains each to their own band.
    """
    implant = "nsdm" if kind == "nfet" else "psdm"
    width = row_width(w, l, nf)
    diff = pen.rect("diff", 0, 0, width, w)

    # gate fingers and bars
    fingers = [SD_END + i * (l + SD_INNER) for i in range(nf)]
    dummies = {"": [], "first": [0], "last": [nf - 1], "both": [0, nf - 1]}[dummy]
    if dummies and gate == "both":
        raise ValueError("a dummy finger needs a row with its gate bar on one side")
    bottom = -(BAR_GAP + BAR) if gate in ("bottom", "both") else -ENDCAP
    top = w + BAR_GAP + BAR if gate in ("top", "both") else w + ENDCAP
    for index, left in enumerate(fingers):
        if index in dummies:
            dummy_finger(pen, left, l, w, index, nf, gate)
        else:
            pen.rect("poly", left, bottom, left + l, top)
    active = [left for index, left in enumerate(fingers) if index not in dummies]
    gates = {}
    bar_left = min(active[0] - 0.09, width / 2 - 0.3)
    bar_right = max(active[-1] + l + 0.09, width / 2 + 0.3)
    # keep the bar 0.21 um off a dummy finger's poly (poly.2) on a short row
    if 0 in dummies:
        bar_left = max(bar_left, fingers[0] + l + 0.21)
    if nf - 1 in dummies:
        bar_right = min(bar_right, fingers[-1] - 0.21)
    for side in ("bottom", "top"):
        if gate not in (side, "both"):
            continue
        base = w + BAR_GAP if side == "top" else -(BAR_GAP + BAR)
        gates[side] = gate_bar(pen, bar_left, bar_right, base)

    # source and drain strips
    centres = [0.145] + [SD_END + i * (l + SD_INNER) - SD_INNER / 2 for i in range(1, nf)] + [width - 0.145]
    shorts = [] if not short else [short] if isinstance(short[0], int) else list(short)
    strips = contact_strips(pen, centres, w, shorts)

    # implants and well
    pen.rect(implant, -0.125, -0.125, width + 0.125, w + 0.125)
    if vt == "lvt":
        pen.rect("lvtn", fingers[0] - 0.18, -0.18, fingers[-1] + l + 0.18, w + 0.18)
    elif vt == "hvt":
        pen.rect("hvtp", fingers[0] - 0.18, -0.18, fingers[-1] + l + 0.18, w + 0.18)
    if well:
        pen.rect("nwell", -0.18, -0.18, width + 0.18, w + 0.18)
    extent = pen.place(box(min(bar_left, -0.125), bottom - 0.02, max(bar_right, width + 0.125), top + 0.02))
    return Row(diff, strips, gates, extent)


def dummy_finger(pen, left, l, w, index, nf, gate):
    """A finger whose poly ends in a contacted pad on the side away from the gate bar, tied by local
    interconnect to the two strips beside it."""
    far_top = gate == "bottom"
    base = w + BAR_GAP if far_top else -(BAR_GAP + BAR)
    centre = left + l / 2
    pen.rect("poly", left, -ENDCAP if far_top else base, left + l, base + BAR if far_top else w + ENDCAP)
    pen.rect("poly", centre - 0.165, base, centre + 0.165, base + BAR)
    pen.rect("licon", centre - 0.085, base + 0.08, centre + 0.085, base + 0.08 + LICON)
    pen.rect("npc", centre - 0.185, base - 0.02, centre + 0.185, base + BAR + 0.02)
    west = 0.145 if index == 0 else left - SD_INNER / 2
    east = left + l + (SD_END - 0.145 if index == nf - 1 else SD_INNER / 2)
    sides = [west, east]
    pen.rect("li", sides[0] - 0.085, base, sides[1] + 0.085, base + BAR)
    for centre_x in sides:
        if far_top:
            pen.rect("li", centre_x - 0.085, w - 0.3, centre_x + 0.085, base + 0.04)
        else:
            pen.rect("li", centre_x - 0.085, base + BAR - 0.04, centre_x + 0.085, 0.3)


def diode(pen, strip, gate):
    """Metal 1 from the top of a source or drain strip to the gate bar above it."""
    left = max(strip.left, gate.left)
    right = min(strip.right, gate.right)
    if right - left < 0.14:
        left, right = strip.left, strip.right
        pen.rect("m1", min(left, gate.left), gate.bottom, max(right, gate.right), gate.top)
    return pen.rect("m1", left, strip.top - 0.1, right, gate.bottom + 0.1)


def junctions(w, nf, sources_even=True):
    """ad, as, pd and ps in um^2 and um for a row from mos_row, with sources on the even strips or the odd ones.

    Each strip counts its whole perimeter, 2 (strip + w), as the project's netlists do.
    """
    widths = [SD_END] + [SD_INNER] * (nf - 1) + [SD_END]
    sources = widths[0::2]
    drains = widths[1::2]
    if not sources_even:
        sources, drains = drains, sources

    def area(strips):
        return sum(strip * w for strip in strips)

    def perimeter(strips):
        return sum(2 * (strip + w) for strip in strips)

    return {"ad": area(drains), "as": area(sources), "pd": perimeter(drains), "ps": perimeter(sources)}


def frame(pen, layer, x0, y0, x1, y1, width, grow=0.0):
    """Four sides of a rectangular ring of a given width, grown on both edges."""
    for left, bottom, right, top in [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                                     (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]:
        pen.rect(layer, left - grow, bottom - grow, right + grow, top + grow)


def tap_ring(pen, x0, y0, x1, y1, kind="p", width=0.17, metal=True):
    """A rectangular tap ring whose outer edge is the box, with contacts, local interconnect and metal 1."""
    implant = "psdm" if kind == "p" else "nsdm"
    outer = db.DBox(x0, y0, x1, y1)
    inner = db.DBox(x0 + width, y0 + width, x1 - width, y1 - width)
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    for side in sides:
        pen.rect("tap", *side)
        pen.rect("li", *side)
    for left, bottom, right, top in sides[:2]:
        cuts(pen, "licon", left, bottom, right, top, LICON, 0.17, 0.13, 0.0)
        if metal:
            cuts(pen, "mcon", left, bottom, right, top, 0.17, 0.19, 0.13, 0.0)
    for left, bottom, right, top in sides[2:]:
        cuts(pen, "licon", left, bottom + 0.17, right, top - 0.17, LICON, 0.17, 0.0, 0.0)
        if metal:
            cuts(pen, "mcon", left, bottom + 0.19, right, top - 0.19, 0.17, 0.19, 0.0, 0.0)
    frame(pen, implant, x0, y0, x1, y1, width, 0.125)
    if metal:
        frame(pen, "m1", x0, y0, x1, y1, width, 0.03)
    return pen.place(outer), pen.place(inner)


def well_ring(pen, x0, y0, x1, y1):
    """An n-tap ring whose outer edge is the box, in an n-well that covers it all and encloses the taps by 0.18 um."""
    pen.rect("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    return tap_ring(pen, x0, y0, x1, y1, kind="n")


def deep_nwell(pen, x0, y0, x1, y1, holes, ring=0.2):
    """Deep n-well over a box, n-well over all of it but the p-well holes, and an n-tap ring.

    The holes must lie at least 1.03 um inside the deep n-well. The n-tap ring sits ring um
    inside the deep n-well's edge and carries the well's supply on metal 1.
    """
    pen.rect("dnwell", x0, y0, x1, y1)
    well = db.Region(pen.place(grown(db.DBox(x0, y0, x1, y1), 0.4)).to_itype(pen.layout.dbu))
    for hole in holes:
        well -= db.Region(pen.place(hole).to_itype(pen.layout.dbu))
    pen.cell.shapes(pen.layer("nwell")).insert(well)
    return tap_ring(pen, x0 + ring, y0 + ring, x1 - ring, y1 - ring, kind="n")


def res_bar(pen, w, l):
    """A res_high_po bar of body w by l from the pen's origin (body's lower left, along y), with its heads.

    Returns the metal 1 boxes of the two heads, the one at the origin first.
    """
    head = 2.0
    pen.rect("poly", 0, -head - 0.08, w, l + head + 0.08)
    pen.rect("poly_res", 0, 0, w, l)
    pen.rect("psdm", -0.11, -head - 0.19, w + 0.11, l + head + 0.19)
    pen.rect("npc", -0.095, -head - 0.175, w + 0.095, l + head + 0.175)
    # rpm is at least 1.27 um wide (rpm.1a), so narrow bars get a wider marker
    margin = max(0.2, (1.27 - w) / 2)
    pen.rect("rpm", -margin, -head - 0.28, w + margin, l + head + 0.28)
    slots = 1 if w < 1.2 else 1 + int((w - 0.7) / 0.71 + 1e-9)
    inset = 0.255 if slots > 1 else (w - 0.19) / 2
    pitch = (w - 2 * inset - 0.19) / (slots - 1) if slots > 1 else 0.0
    heads = []
    for base in (-head, l):
        for i in range(slots):
            left = snap(inset + i * pitch)
            pen.rect("licon", left, base, left + 0.19, base + head)
        lower, upper = base - 0.08, base + head + 0.08
        pen.rect("li", 0, lower, w, upper)
        cuts(pen, "mcon", 0, lower, w, upper, 0.17, 0.19, 0.08, 0.1)
        heads.append(pen.rect("m1", 0.05, lower + 0.025, w - 0.05, upper - 0.03))
    return heads


def res_series(pen, x, y, w, l, count, pitch, horizontal=False, first_join=1):
    """count res_high_po bars of w by l, pitch apart, joined head to head in metal 1.

    Vertical bars stand side by side to the east of (x, y), their bodies starting at y. Horizontal
    bars run east from x and stack downwards, the first with its top edge at y. The first two bars
    join at their far heads (first_join 1: top or east) or their near ones (0). Returns the heads
    of every bar and the two free ones, the first bar's and then the last bar's.
    """
    heads = []
    for index in range(count):
        if horizontal:
            heads.append(res_bar(pen.at(x, y - index * pitch, rotation=270), w, l))
        else:
            heads.append(res_bar(pen.at(x + index * pitch, y), w, l))
    flat = Pen(pen.cell)
    for index in range(count - 1):
        side = first_join if index % 2 == 0 else 1 - first_join
        one, other = heads[index][side], heads[index + 1][side]
        flat.rect("m1", min(one.left, other.left), min(one.bottom, other.bottom),
                  max(one.right, other.right), max(one.top, other.top))
    last = heads[-1][1 - first_join if count % 2 == 0 else first_join]
    return heads, heads[0][1 - first_join], last


def res_value(w, l):
    """The kit's res_high_po at the typical corner, in ohm: two heads and the body."""
    return 345.8312 / (w - 0.001 + 0.1558) + 317.3885 * (l + 0.247) / (w - 0.001)


def mim(pen, w, l, pitch=1.0):
    """A cap_mim_m3_1 of w by l from the pen's origin: metal 3 bottom plate, capm, via 3 and a metal 4 top plate.

    Returns (top plate on metal 4, bottom plate on metal 3).
    """
    pen.rect("capm", 0, 0, w, l)
    bottom = pen.rect("m3", -0.2, -0.2, w + 0.2, l + 0.2)
    top = pen.rect("m4", 0.2, 0.2, w - 0.2, l - 0.2)
    cuts(pen, "via3", 0.3, 0.3, w - 0.3, l - 0.3, 0.2, pitch - 0.2, 0.0)
    return top, bottom


def tap_stripe(pen, x0, y0, x1, y1, kind="p"):
    """A body tap stripe with a row of contacts along its longer side, local interconnect and a metal 1
    strip 0.26 um wide."""
    pen.rect("tap", x0, y0, x1, y1)
    pen.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    along_y = y1 - y0 >= x1 - x0
    start, end = (y0, y1) if along_y else (x0, x1)
    centre = (x0 + x1) / 2 if along_y else (y0 + y1) / 2

    def bar(low, high, half):
        return (centre - half, low, centre + half, high) if along_y else (low, centre - half, high, centre + half)

    count, first = cut_row(end - start, LICON, 0.17, 0.12)
    for i in range(count):
        low = snap(start + first + i * 0.34)
        pen.rect("licon", *bar(low, low + LICON, 0.085))
    pen.rect("li", *bar(start + first - 0.08, end - first + 0.08, 0.085))
    count, first = cut_row(end - start, 0.17, 0.19, 0.12)
    for i in range(count):
        low = snap(start + first + i * 0.36)
        pen.rect("mcon", *bar(low, low + 0.17, 0.085))
    return pen.rect("m1", *bar(start + first - 0.06, end - first + 0.06, 0.13))


def mos_cap(pen, w, l, nf, kind="nfet", vt="", segments=1, end_taps=False):
    """A MOS capacitor: fingers with gate bars above and below, in segments with body tap stripes
    between them (and at both ends with end_taps), so that no diffusion lies more than half a
    segment from a tap. Every source, drain and tap strip is tied by via 1 to one metal 2 plate.

    Returns the segments' rows, the plate, and the joined top and bottom gate bars.
    """
    per = nf // segments
    width = row_width(w, l, per)
    gap = 2 * SIDE_TAP + TAP_WIDTH
    tap_kind = "p" if kind == "nfet" else "n"
    flat = Pen(pen.cell)
    origin = pen.trans.disp
    x, y = origin.x, origin.y
    rows, strips = [], []
    starts = [x + i * (width + gap) for i in range(segments)]
    for start in starts:
        row = mos_row(pen.at(start, y), w, l, per, kind, vt, gate="both")
        rows.append(row)
        strips += row.strips
    columns = [start + width + SIDE_TAP for start in starts[:-1]]
    if end_taps:
        columns = [x - SIDE_TAP - TAP_WIDTH] + columns + [starts[-1] + width + SIDE_TAP]
    for column in columns:
        strips.append(tap_stripe(flat, column, y, column + TAP_WIDTH, w + y, tap_kind))
    for strip in strips:
        cuts(flat, "via1", strip.left, strip.bottom, strip.right, strip.top, 0.15, 0.5, 0.055, 0.085)
    left = min(strip.left for strip in strips) - 0.03
    right = max(strip.right for strip in strips) + 0.03
    plate = flat.rect("m2", left, rows[0].strips[0].bottom, right, rows[0].strips[0].top)
    gates = {}
    for side in ("bottom", "top"):
        first, last = rows[0].gates[side], rows[-1].gates[side]
        gates[side] = flat.rect("m1", first.left, first.bottom, last.right, first.top)
    return rows, plate, gates


def label(pen, metal, x, y, text):
    """A port name on a metal's label purpose, at a point that lies on that metal."""
    number = LAYERS[metal][0]
    point = pen.trans * db.DPoint(x, y)
    pen.cell.shapes(pen.layout.layer(number, LABEL_PURPOSE)).insert(db.DText(text, point.x, point.y))


def hline(pen, layer, x0, x1, y, width):
    """A horizontal wire of a given width centred on y."""
    return pen.rect(layer, x0, y - width / 2, x1, y + width / 2)


def vline(pen, layer, x, y0, y1, width):
    """A vertical wire of a given width centred on x."""
    return pen.rect(layer, x - width / 2, y0, x + width / 2, y1)


def new_cell(name):
    """An empty layout in um with one top cell, and a pen on it."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    return layout, cell, Pen(cell)


def write(layout, out):
    """Write the GDS and report the top cell's size."""
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    area = layout.top_cell().dbbox()
    print(f"wrote {out}: {area.width():.2f} x {area.height():.2f} um, {area.width() * area.height():.0f} um^2")
