#!/usr/bin/env python3
# ARONA trim comparator layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import (BAR, ENDCAP, SD_END, SD_INNER, Row, band, contact_strips, cuts, diode, dummy_finger,  # noqa: E402
                     gate_bar, label, mim, mos_row, pad, res_bar, row_width, strip_vias, tap_ring, well_ring)

OUT = "build/gds/arona_comparator.gds"

# Device sizes, as in the schematic
TAIL = {"w": 2.0, "l": 2.0}          # XMb and the tail copies, two fingers each
PAIR = {"w": 3.0, "l": 0.35}         # preamplifier fingers
FIRST = "d" + "ttbbbbtt" * 2 + "d"   # XM1p on the top bar, XM1n on the bottom bar
LATER = ("dtbd", "dbtd")             # XM2n and XM3p on the top bar, in two islands
ISLAND_GAP = 0.6
SWITCH = {"w": 0.42, "l": 0.15}      # auto-zero PMOS
RES_W = 0.35
RES_PITCH = 2.15                     # rpm is 1.27 um wide on a narrow bar, and 0.84 um apart
INPUT_CAP = 22.0                     # XCip, XCin
LOAD_CAP = 20.0                      # XCl1p, XCl1n
STAGE_CAP = 10.0                     # XC2, XC3, XCd2, XCd3
KICK_CAP = 5.0                       # XCl3p, XCl3n

# Floorplan: x = 0 is the axis of symmetry, the west half carries INP's side
SLOT0, SLOT_PITCH = 19.95, 0.7       # metal 3 tracks in the channel beside ring A
LAND = -27.05                        # column of MIM top plate landings, beyond the tracks
EDGE = -28.7                         # east edge of the flank MIMs' capm, 1.4 um from the landings
RING_X = 19.3                        # ring A and ring B half width
Y_RING = 26.6                        # ring A bottom
Y_TAIL = Y_RING + 0.9                # room for the dummies' poly pads above the ring
Y_STAGE = [32.17, 38.01, 43.85]
Y_LATCH_TAIL = Y_STAGE[2] + 5.66
Y_INPUT = Y_LATCH_TAIL + 3.89
Y_N = Y_INPUT + 3.89                 # regenerative NMOS and logic NMOS row
Y_A_TOP = Y_N + 2.51                 # ring A top
Y_P = Y_A_TOP + 1.7                  # PMOS row in ring B
Y_B_TOP = Y_P + 3.47                 # ring B top
Y_RD = Y_B_TOP + 1.3                 # top edge of the horizontal delay resistors
LEVELS = {"azr": Y_RD + 0.85, "azb1": Y_RD + 1.45, "azb2": Y_RD + 2.05, "azb3": Y_RD + 2.65}
Y_TOP = Y_RD + 3.9                   # VDD rail along the north edge
LOGIC_PITCH = 1.6
WIRE = 0.3


def slot(k):
    return -(SLOT0 + k * SLOT_PITCH)


def hm2(pen, x0, x1, y, width=WIRE):
    return pen.rect("m2", min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vm(pen, layer, x, y0, y1, width=WIRE):
    return pen.rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


class Tracks:
    """Metal 3 tracks in the two channels, drawn once every stub that lands on them is known."""

    def __init__(self):
        self.ends = {}

    def stub(self, pen, side, k, x, y):
        """A metal 2 stub from a point to track k of one side, with via 2 on the track."""
        target = side * -slot(k)
        hm2(pen, x, target, y)
        pad(pen, target, y, "m2", "m3")
        self.ends.setdefault((side, k), []).append(y)

    def draw(self, pen):
        # Give both tracks of a mirrored pair the same span, so that their nets carry the same wire.
        for (side, k) in self.ends:
            heights = self.ends.get((-1, k), []) + self.ends.get((1, k), [])
            low, high = min(heights) - 0.2, max(max(heights) + 0.2, min(heights) + 0.45)
            vm(pen, "m3", side * -slot(k), low, high, 0.4)


def pair_row(pen, w, l, sides, vt="lvt"):
    """Fingers in one diffusion whose gates join a bar above ("t") or below ("b"); "d" is a dummy
    finger tied to the strips beside it, its poly pad away from its neighbour's bar. The bars sit
    one poly space beyond the other side's finger ends, so that both can run the whole row."""
    nf = len(sides)
    width = row_width(w, l, nf)
    diff = pen.rect("diff", 0, 0, width, w)
    fingers = [SD_END + i * (l + SD_INNER) for i in range(nf)]
    lift = ENDCAP + 0.21

    # draw the fingers and the dummies
    for index, (left, side) in enumerate(zip(fingers, sides)):
        if side == "d":
            neighbour = sides[index + 1] if index == 0 else sides[index - 1]
            dummy_finger(pen, left, l, w, index, nf, "top" if neighbour == "t" else "bottom")
        elif side == "t":
            pen.rect("poly", left, -ENDCAP, left + l, w + lift + BAR)
        else:
            pen.rect("poly", left, -(lift + BAR), left + l, w + ENDCAP)

    # draw the two gate bars with their contacts
    # Run both bars over every active finger, so that both gates carry the same wire. The contacts
    # stay 0.3 um in from the bar ends, clear of the dummies' pads.
    gates = {}
    active = [left for left, s in zip(fingers, sides) if s != "d"]
    bar_left, bar_right = active[0], active[-1] + l
    for side in ("top", "bottom"):
        base = w + lift if side == "top" else -(lift + BAR)
        gates[side] = gate_bar(pen, bar_left, bar_right, base, margin=0.3, cover=False)

    # draw the source and drain strips
    centres = [0.145] + [SD_END + i * (l + SD_INNER) - SD_INNER / 2 for i in range(1, nf)] + [width - 0.145]
    strips = contact_strips(pen, centres, w)

    # draw the implants
    pen.rect("nsdm", -0.125, -0.125, width + 0.125, w + 0.125)
    if vt == "lvt":
        pen.rect("lvtn", fingers[0] - 0.18, -0.18, fingers[-1] + l + 0.18, w + 0.18)
    extent = pen.place(devices.box(-0.125, -(lift + BAR) - 0.02, width + 0.125, w + lift + BAR + 0.02))
    return Row(diff, strips, gates, extent)


def bar_pad(pen, gate, x, top="m2"):
    """A via stack on a gate bar's metal 1, centred on the bar."""
    y = (gate.bottom + gate.top) / 2
    pen.rect("m1", min(gate.left, x - 0.2), gate.bottom, max(gate.right, x + 0.2), gate.top)
    return pad(pen, x, y, "m1", top)


def drop_top(pen, capm, side, at, land):
    """Take a MIM's top plate out of its capm on metal 4 to a landing, and down to metal 2 there.

    side is the edge it leaves by, at the position along that edge, land the landing's distance
    from the capm edge (at least 1.54 um, so that metal 3 stays 1.34 um off capm)."""
    if side == "east":
        x, y = capm.right + land, at
        pen.rect("m4", capm.right - 1.0, y - 0.3, x + 0.2, y + 0.3)
    elif side == "south":
        x, y = at, capm.bottom - land
        pen.rect("m4", x - 0.3, y - 0.2, x + 0.3, capm.bottom + 1.0)
    else:
        x, y = at, capm.top + land
        pen.rect("m4", x - 0.3, capm.top - 1.0, x + 0.3, y + 0.2)
    pad(pen, x, y, "m2", "m4", 0.5)
    return x, y


def column(pen, x, n_w, p_w, east=False, n_source="vss", n_drain=True):
    """An NMOS in the top row of ring A (gate bar below) under a PMOS in ring B (gate bar above),
    their gates joined by a metal 2 riser beside the pair and their drains by a metal 2 riser.

    West columns have the drains on the west strip and the gate riser east of the pair; east
    columns are their mirror image. n_source "vss" ties the NMOS source to ring A, "pad" raises
    a via 1 pad on it for a series node; n_drain False leaves the NMOS drain off the riser.
    Returns the risers, the pads and the two rows."""
    n = mos_row(pen.at(x, Y_N), n_w, 0.15, 1, gate="bottom")
    p = mos_row(pen.at(x, Y_P), p_w, 0.15, 1, kind="pfet", gate="top")
    drain, source = (1, 0) if east else (0, 1)
    riser_x = x - 0.33 if east else x + 1.1
    out = {}

    # tie the sources to the rings
    ns, ps = n.strips[source], p.strips[source]
    if n_source == "vss":
        pen.rect("m1", ns.left, ns.top - 0.1, ns.right, Y_A_TOP - 0.1)
    else:
        cx = ns.center().x
        pen.rect("m1", ns.left, ns.top - 0.1, ns.right, Y_N + n_w + 1.25)
        out["source"] = pad(pen, cx, Y_N + n_w + 1.05, "m1", "m2")
    pen.rect("m1", ps.left, Y_P - 1.1, ps.right, ps.bottom + 0.1)

    # join the gates on a riser
    for gate in (n.gates["bottom"], p.gates["top"]):
        bar_pad(pen, gate, riser_x)
    out["gate"] = vm(pen, "m2", riser_x, n.gates["bottom"].center().y, p.gates["top"].center().y, 0.26)

    # raise pads on the drains and join them
    nd, pd = n.strips[drain], p.strips[drain]
    dx = nd.center().x
    low = Y_N + 0.1 if n_drain else Y_P - 1.0
    if n_drain:
        pen.rect("m1", nd.left, nd.top - 0.1, nd.right, Y_N + n_w + 0.65)
        pad(pen, dx, Y_N + n_w + 0.45, "m1", "m2")
    pen.rect("m1", pd.left, Y_P - 0.65, pd.right, pd.bottom + 0.1)
    pad(pen, dx, Y_P - 0.45, "m1", "m2")
    out["drain"] = vm(pen, "m2", dx, low, Y_P + p_w - 0.1, 0.26)
    out["n"], out["p"] = n, p
    return out


def hop(pen, y, risers):
    """A metal 3 level joining metal 2 risers (or pads) at one height."""
    xs = [r.center().x for r in risers]
    for x in xs:
        pad(pen, x, y, "m2", "m3")
    return pen.rect("m3", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)


def draw_flank(pen, tracks):
    """The west flank, drawn once and mirrored to the east: auto-zero switches in their n-well,
    the load resistors and the stage MIMs over them, with stubs to the channel tracks. The east
    copy carries the mirror nets on the same tracks."""
    stub = tracks.stub

    # draw the switch well, tied to VDD
    print("draw the auto-zero switches")
    well_ring(pen, -28.45, 1.0, -26.45, Y_B_TOP)
    ring_x = -26.535
    pad(pen, ring_x, Y_P + 0.8, "m1", "m2")
    hm2(pen, ring_x, -RING_X + 0.085, Y_P + 0.8)

    # draw each switch: strip 0 pad low, strip 1 pad lower, gate pad above
    # Line the pads up with the rows' stubs on the same tracks, so that their via 2 cuts coincide.
    for y, depth, nets in ((33.12, 1.455, (1, 0, 6)), (42.015, 1.455, (2, 3, 7)), (44.8, 1.455, (5, 4, 8))):
        row = mos_row(pen.at(-27.835, y), **SWITCH, nf=1, kind="pfet", gate="top")
        first, second = row.strips
        pen.rect("m1", first.left, y - 0.7, first.right, first.bottom + 0.1)
        pen.rect("m1", second.left, y - depth - 0.2, second.right, second.bottom + 0.1)
        pad(pen, first.center().x, y - 0.5, "m1", "m2")
        pad(pen, second.center().x, y - depth, "m1", "m2")
        gate = bar_pad(pen, row.gates["top"], -27.6)
        stub(pen, -1, nets[0], first.center().x, y - 0.5)
        stub(pen, -1, nets[1], second.center().x, y - depth)
        stub(pen, -1, nets[2], -27.6, gate.center().y)

    # draw the load resistors: R1 (bar 0), R2 (bar 1), R3 (bar 2)
    print("draw the load resistors")
    r1 = res_bar(pen.at(-29.8, 36.0), RES_W, 11.0)
    r2 = res_bar(pen.at(-29.8 - RES_PITCH, 3.5), RES_W, 44.0)
    r3 = res_bar(pen.at(-29.8 - 2 * RES_PITCH, 3.5), RES_W, 44.0)

    # tie their VDD heads to the switch well ring
    pen.rect("m1", r3[0].left, 2.3, -28.35, 2.7)
    pen.rect("m1", r1[1].left, 47.9, -28.35, 48.3)

    # take the drain heads to the tracks
    pad(pen, r2[1].center().x, 48.3)
    stub(pen, -1, 3, r2[1].center().x, 48.3)
    pad(pen, r3[1].center().x, 49.1)
    stub(pen, -1, 5, r3[1].center().x, 49.1)
    pad(pen, r1[0].center().x, 35.9)

    # draw the MIMs over them
    print("draw the stage MIMs")
    capms = {}
    for name, x, y, size in (("cl1", EDGE - LOAD_CAP, 2.0, LOAD_CAP), ("cd", EDGE - STAGE_CAP, 49.5, STAGE_CAP),
                             ("cl3", EDGE - KICK_CAP, 23.6, KICK_CAP), ("c2", EDGE - 21.6, 37.0, STAGE_CAP),
                             ("c3", EDGE - STAGE_CAP, 37.0, STAGE_CAP)):
        mim(pen.at(x, y), size, size)
        capms[name] = db.DBox(x, y, x + size, y + size)

    # join the VSS bottom plates and take them down to the south rail
    west_plate, east_plate = EDGE - LOAD_CAP - 0.2, EDGE + 0.2
    pen.rect("m3", west_plate, 22.2, east_plate, 23.4)
    pen.rect("m3", west_plate, 0.0, east_plate, 1.8)
    cuts(pen, "via2", west_plate, 0.1, east_plate, 0.7, 0.2, 0.3, 0.1, 0.0)

    # XCl1: top plate (a1) out east, north along the landing column to track 1
    x, y = drop_top(pen, capms["cl1"], "east", 12.0, LAND - EDGE)
    vm(pen, "m2", x, y, 25.6)
    stub(pen, -1, 1, x, 25.6)

    # XCd: top plate (azr) out north and up to its level; bottom plate (VSS) by a tab east to ring A.
    # It sits at the top of the flank and its net stays out of the channel, because the delay net
    # still ramps after the second and third stages are released.
    x, y = drop_top(pen, capms["cd"], "north", capms["cd"].center().x, 1.7)
    vm(pen, "m2", x, y, LEVELS["azr"])
    pen.rect("m3", EDGE + 0.2, 50.2, EDGE + 0.9, 51.2)
    pad(pen, EDGE + 0.6, 50.7, "m2", "m3")
    hm2(pen, EDGE + 0.6, -RING_X + 0.085, 50.7)

    # XCl3: top plate (a3) out east to track 5
    x, y = drop_top(pen, capms["cl3"], "east", 26.5, LAND - EDGE)
    stub(pen, -1, 5, x, y)

    # XC3: top plate (g3) out east to track 4, bottom plate (a2) by a tab to track 3
    # Land on the height of the third row's bottom gate stub, which shares track 4 on the east.
    x, y = drop_top(pen, capms["c3"], "east", Y_STAGE[2] - 0.505, LAND - EDGE)
    stub(pen, -1, 4, x, y)
    pen.rect("m3", EDGE + 0.2, 37.5, EDGE + 0.9, 38.8)
    pad(pen, EDGE + 0.6, Y_STAGE[1] + 0.45, "m2", "m3")
    stub(pen, -1, 3, EDGE + 0.6, Y_STAGE[1] + 0.45)

    # XC2: top plate (g2) out south to track 2, bottom plate (a1) by a tab to track 1 and R1
    x, y = drop_top(pen, capms["c2"], "south", capms["c2"].center().x, 1.7)
    stub(pen, -1, 2, x, y)
    corner = capms["c2"].left
    pen.rect("m3", corner - 0.2, 35.6, corner + 0.6, 36.8)
    pad(pen, corner + 0.2, 35.95, "m2", "m3")
    stub(pen, -1, 1, corner + 0.2, 35.9)


def build():
    layout, cell, pen = devices.new_cell("arona_comparator")
    tracks = Tracks()

    # draw one flank and mirror it
    half = layout.create_cell("arona_comparator_flank")
    flank_pen = devices.Pen(half)
    draw_flank(flank_pen, tracks)
    for key in list(tracks.ends):
        tracks.ends[(1, key[1])] = list(tracks.ends[key])
    cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
    cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90)))

    # draw the input MIMs, bottom plates on INP and INN, top plates up to track 0
    print("draw XCip and XCin")
    for side in (-1, 1):
        left = -1.0 - INPUT_CAP if side < 0 else 1.0
        mim(pen.at(left, 2.0), INPUT_CAP, INPUT_CAP)
        x = side * SLOT0
        pen.rect("m4", x - 0.3, 2.0 + INPUT_CAP - 1.0, x + 0.3, 25.85)
        pad(pen, x, 25.65, "m3", "m4")
        tracks.ends.setdefault((side, 0), []).append(25.65)
    label(pen, "m3", -12.0, 1.9, "INP")
    label(pen, "m3", 12.0, 1.9, "INN")

    # draw the south VSS rail, the north VDD rail
    pen.rect("m2", -50.4, 0.0, 50.4, 0.8)
    pen.rect("m2", -50.4, Y_TOP - 0.8, 50.4, Y_TOP)
    label(pen, "m2", 0.0, 0.4, "VSS")
    label(pen, "m2", 0.0, Y_TOP - 0.4, "VDD")

    # draw ring A round every NMOS, tied to the south rail
    print("draw ring A, the tail row and the preamplifiers")
    tap_ring(pen, -RING_X, Y_RING, RING_X, Y_A_TOP)
    vm(pen, "m2", 0.0, 0.0, Y_RING + 0.3, 0.6)
    pad(pen, 0.0, Y_RING + 0.085, "m1", "m2", 0.6)

    # draw the tail row: dummies, XMt1a, XMt1b, XMt2, XMb, XMt3, XMt1c, XMt1d, dummies
    tail_width = row_width(TAIL["w"], TAIL["l"], 16)
    tail = mos_row(pen.at(-tail_width / 2, Y_TAIL), **TAIL, nf=16, gate="top", dummy="both")
    for strip in tail.strips[1::2]:
        pen.rect("m1", strip.left, Y_RING + 0.1, strip.right, strip.bottom + 0.1)
    diode(pen, tail.strips[8], tail.gates["top"])
    tail1 = band(pen, [tail.strips[i] for i in (2, 4, 12, 14)], Y_TAIL + 1.2, Y_TAIL + 1.7)
    for index in (6, 10):
        strip = tail.strips[index]
        pad(pen, strip.center().x, Y_TAIL + 0.45, "m1", "m3")

    # take IB_CMP from the tail gate bar to the west edge
    gate = tail.gates["top"]
    ib = bar_pad(pen, gate, gate.left + 0.2)
    hm2(pen, -50.4, gate.left + 0.4, ib.center().y)
    label(pen, "m2", -50.1, ib.center().y, "IB_CMP")

    # draw the first preamplifier row, then the later ones as two mirrored islands whose end
    # dummies load each drain alike
    width = row_width(PAIR["w"], PAIR["l"], len(FIRST))
    rows = [pair_row(pen.at(-width / 2, Y_STAGE[0]), **PAIR, sides=FIRST)]
    width = row_width(PAIR["w"], PAIR["l"], len(LATER[0]))
    for y in Y_STAGE[1:]:
        west = pair_row(pen.at(-width - ISLAND_GAP / 2, y), **PAIR, sides=LATER[0])
        east = pair_row(pen.at(ISLAND_GAP / 2, y), **PAIR, sides=LATER[1])
        pen.rect("nsdm", -ISLAND_GAP / 2, y - 0.125, ISLAND_GAP / 2, y + PAIR["w"] + 0.125)
        gates = {side: pen.rect("m1", west.gates[side].left, west.gates[side].bottom, east.gates[side].right,
                                west.gates[side].top) for side in ("top", "bottom")}
        rows.append(Row(None, west.strips + east.strips, gates, None))

    # wire each stage: sources to its tail, drains and gates out to the tracks
    for index, row in enumerate(rows):
        y = Y_STAGE[index]
        strips = row.strips
        if index == 0:
            sources = strips[1:18:2]
            west_drains = [strips[i] for i in (2, 8, 10, 16)]
            east_drains = [strips[i] for i in (4, 6, 12, 14)]
        else:
            sources = [strips[2], strips[7]]
            west_drains = [strips[1], strips[8]]
            east_drains = [strips[3], strips[6]]
        tail_x = [0.0, tail.strips[6].center().x, tail.strips[10].center().x][index]
        # Put each device's drain band next to its own gate bar, so that both see the same coupling.
        band(pen, sources, y + 1.25, y + 1.75, west=min(tail_x - 0.2, sources[0].left - 0.03),
             east=max(tail_x + 0.2, sources[-1].right + 0.03))
        pad(pen, tail_x, y + 1.5, "m2", "m3")
        if index == 0:
            pad(pen, 0.0, tail1.center().y, "m2", "m3")
            vm(pen, "m3", 0.0, tail1.center().y, y + 1.5, 0.4)
        else:
            vm(pen, "m3", tail_x, Y_TAIL + 0.45, y + 1.5, 0.4)
        a_track, g_track = 2 * index + 1, 2 * index
        band(pen, west_drains, y + 2.3, y + 2.8, east=west_drains[-1].right + 0.03)
        tracks.stub(pen, -1, a_track, west_drains[0].center().x, y + 2.55)
        band(pen, east_drains, y + 0.2, y + 0.7, west=east_drains[0].left - 0.03)
        tracks.stub(pen, 1, a_track, east_drains[-1].center().x, y + 0.45)
        top, bottom = row.gates["top"], row.gates["bottom"]
        west_pad = bar_pad(pen, top, top.left + 0.2)
        tracks.stub(pen, -1, g_track, west_pad.center().x, west_pad.center().y)
        east_pad = bar_pad(pen, bottom, bottom.right - 0.2)
        tracks.stub(pen, 1, g_track, east_pad.center().x, east_pad.center().y)

    # draw the StrongARM: tail, input pair, regenerative pair with the PMOS above
    print("draw the StrongARM latch")
    latch_tail = mos_row(pen.at(-0.625, Y_LATCH_TAIL), 2.0, 0.15, 2, gate="bottom")
    band(pen, [latch_tail.strips[0], latch_tail.strips[2]], Y_LATCH_TAIL + 0.2, Y_LATCH_TAIL + 0.7,
         west=-RING_X, east=RING_X)
    for x in (-RING_X + 0.085, RING_X - 0.085):
        pad(pen, x, Y_LATCH_TAIL + 0.45, "m1", "m2")

    # Add p+ tap stripes beside the preamplifiers and the input pair, tied to the latch tail's VSS band,
    # because their middle lies more than 15 um from ring A (LU.2).
    for side in (-1, 1):
        x0 = 6.9 if side > 0 else -7.31
        devices.tap_stripe(pen, x0, 31.0, x0 + 0.41, 55.5)
        pad(pen, x0 + 0.205, Y_LATCH_TAIL + 0.45, "m1", "m2")
    strip_vias(pen, latch_tail.strips[1], Y_LATCH_TAIL + 1.2, Y_LATCH_TAIL + 1.7)
    vm(pen, "m2", 0.0, Y_LATCH_TAIL + 1.2, Y_INPUT + 0.7, 0.26)

    inputs = {}
    input_width = row_width(2.0, 0.5, 4)
    for side in (-1, 1):
        left = -1.09 - input_width if side < 0 else 1.09
        inputs[side] = mos_row(pen.at(left, Y_INPUT), 2.0, 0.5, 4, gate="bottom")
    tl_strips = [inputs[-1].strips[i] for i in (0, 2, 4)] + [inputs[1].strips[i] for i in (0, 2, 4)]
    band(pen, tl_strips, Y_INPUT + 0.2, Y_INPUT + 0.7)
    x_bands = {side: band(pen, [inputs[side].strips[1], inputs[side].strips[3]], Y_INPUT + 1.3, Y_INPUT + 1.8,
                          west=None if side < 0 else 1.09 + 0.6, east=-1.09 - 0.6 if side < 0 else None)
               for side in (-1, 1)}

    # take a3 from the third stage's drain bands up to the input gates
    for side, drains_y in ((-1, Y_STAGE[2] + 2.55), (1, Y_STAGE[2] + 0.45)):
        x = side * 3.0
        pad(pen, x, drains_y, "m2", "m3")
        gate = inputs[side].gates["bottom"]
        pad(pen, x, gate.center().y, "m1", "m3")
        vm(pen, "m3", x, drains_y, gate.center().y, 0.4)

    # draw the regenerative pair and its PMOS as two mirrored columns
    regen = {}
    for side in (-1, 1):
        x = -2.3 if side < 0 else 2.3 - 0.92
        n = mos_row(pen.at(x, Y_N), 2.0, 0.3, 1, gate="bottom")
        p = mos_row(pen.at(x, Y_P), 2.0, 0.3, 1, kind="pfet", gate="top")
        outer, inner = (0, 1) if side < 0 else (1, 0)
        riser_x = side * 0.95
        for gate in (n.gates["bottom"], p.gates["top"]):
            bar_pad(pen, gate, riser_x)
        gate_riser = vm(pen, "m2", riser_x, n.gates["bottom"].center().y, p.gates["top"].center().y, 0.26)
        # drains (l) on the outer strips, sources (x) on the inner strips down to the x band
        nd, ns, pd, ps = n.strips[outer], n.strips[inner], p.strips[outer], p.strips[inner]
        strip_vias(pen, nd, Y_N + 1.2, Y_N + 1.7)
        pen.rect("m1", pd.left, Y_P - 0.65, pd.right, pd.bottom + 0.1)
        pad(pen, pd.center().x, Y_P - 0.45, "m1", "m2")
        drain_riser = vm(pen, "m2", nd.center().x, Y_N + 0.7, Y_P + 1.9, 0.26)
        strip_vias(pen, ns, Y_N + 0.2, Y_N + 0.7)
        vm(pen, "m2", ns.center().x, x_bands[side].bottom, Y_N + 0.7, 0.26)
        hm2(pen, ns.center().x, x_bands[side].center().x, x_bands[side].center().y, 0.5)
        pen.rect("m1", ps.left, Y_P - 1.1, ps.right, ps.bottom + 0.1)
        regen[side] = {"gate": gate_riser, "drain": drain_riser}

    # draw the reset PMOS pairs: l, VDD, x on the west, mirrored on the east
    resets = {}
    for side in (-1, 1):
        x = -4.3 if side < 0 else 4.3 - 1.25
        row = mos_row(pen.at(x, Y_P), 1.0, 0.15, 2, kind="pfet", gate="top")
        l_strip, vdd_strip, x_strip = (row.strips[0], row.strips[1], row.strips[2]) if side < 0 else \
            (row.strips[2], row.strips[1], row.strips[0])
        pen.rect("m1", vdd_strip.left, Y_P - 1.1, vdd_strip.right, vdd_strip.bottom + 0.1)
        for strip, depth in ((l_strip, 0.45), (x_strip, 0.45)):
            pen.rect("m1", strip.left, Y_P - depth - 0.2, strip.right, strip.bottom + 0.1)
            pad(pen, strip.center().x, Y_P - depth, "m1", "m2")
        # reset of x: down to the x band
        vm(pen, "m2", x_strip.center().x, x_bands[side].bottom, Y_P - 0.45, 0.26)
        resets[side] = {"row": row, "l": vm(pen, "m2", l_strip.center().x, Y_P - 1.2, Y_P - 0.45, 0.26)}

    # LATCH: reset gate bars joined on metal 3 over the regenerative pair, down to the latch tail
    # gate on metal 2 at x = 0, where the logic levels cross on metal 3
    west_gate, east_gate = resets[-1]["row"].gates["top"], resets[1]["row"].gates["top"]
    latch_y = west_gate.center().y
    for gate in (west_gate, east_gate):
        pad(pen, gate.center().x, latch_y, "m1", "m3")
    pen.rect("m3", west_gate.center().x - 0.2, latch_y - 0.2, east_gate.center().x + 0.2, latch_y + 0.2)
    pad(pen, 0.0, latch_y, "m2", "m3")
    pad(pen, 0.0, Y_N - 0.4, "m2", "m3")
    vm(pen, "m2", 0.0, Y_N - 0.4, latch_y, 0.26)
    tail_gate = latch_tail.gates["bottom"]
    pad(pen, 0.0, tail_gate.center().y, "m1", "m3")
    vm(pen, "m3", 0.0, tail_gate.center().y, Y_N - 0.4, 0.4)
    vm(pen, "m3", 0.0, latch_y, Y_TOP, 0.4)
    label(pen, "m3", 0.0, Y_TOP - 0.2, "LATCH")

    # draw ring B round every PMOS, tied to the VDD rail and to the switch wells
    print("draw ring B and the logic")
    well_ring(pen, -RING_X, Y_A_TOP + 0.48, RING_X, Y_B_TOP)
    for x in (-18.0, 18.0):
        pad(pen, x, Y_B_TOP - 0.085, "m1", "m3")
        vm(pen, "m3", x, Y_B_TOP - 0.085, Y_TOP, 0.4)
        pad(pen, x, Y_TOP - 0.4, "m2", "m3")
    for side in (-1, 1):
        pad(pen, side * (RING_X - 0.085), Y_P + 0.8, "m1", "m2")
        pad(pen, side * (RING_X - 0.085), 50.7, "m1", "m2")

    # draw the logic columns, west from the latch outwards, east mirrored
    def west(i):
        return -5.9 - LOGIC_PITCH * i

    def east(i):
        return 5.9 + LOGIC_PITCH * i - 0.77

    un1 = column(pen, west(0), 0.42, 0.84)
    un2 = column(pen, west(1), 0.42, 0.84)
    b_a = column(pen, west(2), 0.84, 0.84, n_source="pad")
    b_b = column(pen, west(3), 0.84, 0.84, n_drain=False)
    drive = column(pen, west(4), 0.65, 1.3)
    iaz = column(pen, west(5), 0.65, 1.3)
    id2a = column(pen, west(6), 0.42, 0.84)
    id2b = column(pen, west(7), 0.42, 0.84)
    up1 = column(pen, east(0), 0.42, 0.84, east=True)
    up2 = column(pen, east(1), 0.42, 0.84, east=True)
    q_a = column(pen, east(2), 0.84, 0.84, east=True, n_source="pad")
    q_b = column(pen, east(3), 0.84, 0.84, east=True, n_drain=False)
    dummy = column(pen, east(4), 0.65, 1.3, east=True)
    id3a = column(pen, east(5), 0.42, 0.84, east=True)
    id3b = column(pen, east(6), 0.42, 0.84, east=True)

    # series nodes of the NAND gates: raised pads joined on metal 3
    for a, b in ((b_a, b_b), (q_a, q_b)):
        nd = b["n"].strips[0 if a is b_a else 1]
        pen.rect("m1", nd.left, nd.top - 0.1, nd.right, Y_N + 0.84 + 1.25)
        pad_b = pad(pen, nd.center().x, Y_N + 0.84 + 1.05, "m1", "m2")
        hop(pen, Y_N + 0.84 + 1.05, [a["source"], pad_b])

    # logic nets on metal 3 levels
    y0 = Y_N + 0.3
    hop(pen, y0, [un1["drain"], un2["gate"]])                          # lnb
    hop(pen, y0, [up1["drain"], up2["gate"]])                          # lpb
    hop(pen, y0 + 0.6, [un2["drain"], b_a["gate"]])                    # resetb
    hop(pen, y0 + 0.6, [up2["drain"], q_a["gate"]])                    # setb
    hop(pen, y0, [id2a["drain"], id2b["gate"]])                        # azd2
    hop(pen, y0, [id3a["drain"], id3b["gate"]])                        # azd3
    hop(pen, Y_P - 1.0, [b_b["drain"], b_a["drain"], drive["gate"]])   # qb, west
    hop(pen, Y_P - 1.0, [q_a["drain"], q_b["drain"], dummy["gate"]])   # q, east
    hop(pen, Y_P - 0.3, [b_a["drain"], q_b["gate"]])                   # qb across
    hop(pen, Y_P + 0.4, [q_a["drain"], b_b["gate"]])                   # q across
    hop(pen, Y_P - 1.0, [regen[-1]["drain"], resets[-1]["l"], un1["gate"]])   # ln, west
    hop(pen, Y_P - 1.0, [regen[1]["drain"], resets[1]["l"], up1["gate"]])     # lp, east
    hop(pen, Y_N + 1.55, [regen[-1]["drain"], regen[1]["gate"]])       # ln across
    hop(pen, Y_N + 0.8, [regen[1]["drain"], regen[-1]["gate"]])        # lp across

    # draw the delay resistors along the north edge: XRd2 west, XRd3 east
    print("draw the delay resistors and the north wiring")
    delay_heads = {}
    for side in (-1, 1):
        x = -39.5 if side < 0 else 3.5
        delay_heads[side] = res_bar(pen.at(x, Y_RD, rotation=270), RES_W, 36.0)

    # north levels: azr, azb1, azb2, azb3 on metal 2, risers on metal 3
    def riser(x, y0, level):
        pad(pen, x, y0, "m2", "m3")
        vm(pen, "m3", x, y0, LEVELS[level], 0.3)
        pad(pen, x, LEVELS[level], "m2", "m3")

    def head_riser(head, level, x):
        pad(pen, x, head.center().y, "m1", "m3")
        vm(pen, "m3", x, head.center().y, LEVELS[level], 0.4)
        pad(pen, x, LEVELS[level], "m2", "m3")

    top_of = {name: c["drain"].top - 0.2 for name, c in (("iaz", iaz), ("id2b", id2b), ("id3b", id3b))}
    # Offset the pads of neighbouring risers apart, so that their metal 3 keeps its spacing.
    riser(iaz["drain"].center().x + 0.1, top_of["iaz"], "azb1")
    riser(id2b["drain"].center().x, top_of["id2b"], "azb2")
    riser(id3b["drain"].center().x, top_of["id3b"], "azb3")
    riser(id2a["gate"].center().x - 0.1, id2a["gate"].top - 0.2, "azr")
    riser(id3a["gate"].center().x + 0.1, id3a["gate"].top - 0.2, "azr")

    west_heads, east_heads = delay_heads[-1], delay_heads[1]
    head_riser(west_heads[1], "azb1", west_heads[1].right - 0.5)
    head_riser(west_heads[0], "azr", west_heads[0].center().x)
    head_riser(east_heads[0], "azb2", east_heads[0].left + 0.5)
    head_riser(east_heads[1], "azr", east_heads[1].center().x)

    for level, (west_x, east_x) in (("azb1", (slot(6), -slot(6))), ("azb2", (slot(7), -slot(7))),
                                    ("azb3", (slot(8), -slot(8)))):
        hm2(pen, west_x, east_x, LEVELS[level])
        for side, x in ((-1, west_x), (1, east_x)):
            pad(pen, x, LEVELS[level], "m2", "m3")
            tracks.ends[(side, 6 + ("azb1", "azb2", "azb3").index(level))].append(LEVELS[level])
    for side in (-1, 1):
        head = delay_heads[side][0 if side < 0 else 1]
        column_gate = (id2a if side < 0 else id3a)["gate"].center().x
        hm2(pen, column_gate, head.center().x, LEVELS["azr"])

    # take AZ and OUT to the north edge
    az_x = iaz["gate"].center().x - 0.1
    pad(pen, az_x, iaz["gate"].top - 0.2, "m2", "m3")
    vm(pen, "m3", az_x, iaz["gate"].top - 0.2, Y_TOP, 0.3)
    label(pen, "m3", az_x, Y_TOP - 0.2, "AZ")
    out_x = drive["drain"].center().x + 0.1
    pad(pen, out_x, drive["drain"].top - 0.2, "m2", "m3")
    vm(pen, "m3", out_x, drive["drain"].top - 0.2, Y_TOP, 0.3)
    label(pen, "m3", out_x, Y_TOP - 0.2, "OUT")

    tracks.draw(pen)
    cell.flatten(True)
    cell.shapes(pen.layer("boundary")).insert(cell.dbbox())
    return layout


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: arona_comparator.py [output GDS]")
    out = sys.argv[1] if len(sys.argv) > 1 else OUT
    layout = build()
    devices.write(layout, out)


if __name__ == "__main__":
    main()
