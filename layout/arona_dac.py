#!/usr/bin/env python3
# ARONA current DAC layout

import os
import sys
from collections import Counter

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import diode, label, mos_row, pad, row_width, tap_ring, tap_stripe, well_ring  # noqa: E402

OUT = "build/gds/arona_dac.gds"

# Device sizes, as in the schematic
UNIT = {"w": 2.0, "l": 4.0, "nf": 1}               # every current source unit
SWITCH_W = [1.0, 1.0, 2.0, 4.0, 8.0]               # steering switch and dump of each bit, l = 0.15
INVERTER_P = {"w": 1.0, "l": 0.15, "nf": 1}
INVERTER_N = {"w": 0.5, "l": 0.15, "nf": 1}

# Unit array, rows 0 to 2 from the bottom; rows 3 to 5 are their point mirror about the centre.
# c and r are IDAC_CORE and IDAC_REP units (b for the bases), i the reference diode, h0 and h1 the
# half LSB pair, d a dummy.
LOWER_ROWS = [
    "d  c4 r4 rb cb c3 r3 r4 c4 cb rb r2 c2 c4 r4 rb cb d ",
    "r4 c4 cb rb r3 c3 c4 r4 h0 h1 c0 c1 r3 c3 rb cb r4 c4",
    "d  c4 r4 c2 r2 r1 i  i  i  i  i  i  c3 r3 rb cb r4 c4",
]
MIRROR = {"h0": "d", "h1": "i", "c0": "r0"}
SCHEMATIC_COUNT = {"i": 13, "cb": 12, "rb": 12, "h0": 1, "h1": 1, "d": 7,
                   **{f"{side}{bit}": 2 ** bit for side in "cr" for bit in range(5)}}

# Array geometry
TAP = 0.17
GAP = 0.5                     # diffusion gap between units, room for three switch risers at a boundary
PITCH_X = row_width(**UNIT) + GAP
PITCH_Y = 3.5                 # keeps gate-line via pads 0.2 um off the next row's VDD line
TRACK0 = 0.81                 # first metal 2 track from a unit's west edge, 0.5 um inside the gate
TRACK_PITCH = 0.5
TRACKS = 7
JOG_Y = 1.0                   # drain jog height inside a unit
RING_X0 = 0.18

# Vertical plan, from the south edge
P_RING_TOP = 2.02
N_RING_BOTTOM = P_RING_TOP + 0.13 + 0.18
NMOS_Y = TAP + 0.34
CODEB_Y = 3.0                 # metal 3 lines of each bit's code and complement
CODE_Y = 3.7
SWITCH_Y = 4.6
CHANNEL_TOP = 17.5
BUS_PITCH = 0.7
BUS_W = 0.4
STRIPE_Y = 18.6
ARRAY_Y = STRIPE_Y + 0.41 + 0.34

WIRE = 0.26
VIA1 = 0.32
VIA2 = 0.37


def net_of(kind):
    """The drain net of a unit kind, or None for dummies and the half LSB node."""
    if kind in ("d", "h0"):
        return None
    if kind == "i":
        return "IB_DAC"
    if kind == "cb":
        return "IDAC_CORE"
    if kind in ("rb", "h1"):
        return "IDAC_REP"
    return ("core" if kind[0] == "c" else "rep") + kind[1]


BUSES = ["IDAC_CORE", "IDAC_REP"] + [f"{side}{bit}" for bit in (4, 3, 2, 1, 0) for side in ("core", "rep")]


def plan():
    """The full 6 by 18 unit plan, rows from the bottom, checked against the schematic's counts."""
    lower = [row.split() for row in LOWER_ROWS]
    upper = [[MIRROR.get(kind, kind) for kind in reversed(row)] for row in reversed(lower)]
    rows = lower + upper
    count = Counter(kind for row in rows for kind in row)
    if any(len(row) != 18 for row in rows) or count != Counter(SCHEMATIC_COUNT):
        sys.exit(f"arona_dac.py: unit plan does not match the schematic: {dict(count)}")
    return rows


def col_x(column):
    """West edge of unit column -1 (west dummies) to 18 (east dummies)."""
    return RING_X0 + TAP + 0.4 + (column + 1) * PITCH_X


def row_y(row):
    """Diffusion bottom of unit row -1 (south dummies) to 6 (north dummies)."""
    return ARRAY_Y + (row + 1) * PITCH_Y


def boundary_x(index):
    """Centre of the gap west of unit column index, where switch risers pass the array's tracks."""
    return col_x(index) - GAP / 2


def via1(pen, x, y):
    return pad(pen, x, y, "m1", "m2", VIA1)


def via2(pen, x, y):
    return pad(pen, x, y, "m2", "m3", VIA2)


def vwire(pen, layer, x, y0, y1, width=WIRE):
    return devices.vline(pen, layer, x, min(y0, y1), max(y0, y1), width)


def hwire(pen, layer, x0, x1, y, width=WIRE):
    return devices.hline(pen, layer, min(x0, x1), max(x0, x1), y, width)


def to_line(pen, strip, y):
    """Metal 1 from a source or drain strip down or up to a height."""
    return pen.rect("m1", strip.left, min(y, strip.bottom + 0.1), strip.right, max(y, strip.top - 0.1))


def draw_array(pen, rows, ring_x1):
    """Units, dummies, VDD lines, gate lines and the drain jogs up to their metal 2 tracks.

    Returns the units by row and column, and the lower end of every track by net.
    """
    print("draw the unit array")
    units = {}
    for row in range(-1, 7):
        for column in range(-1, 19):
            inner = 0 <= row < 6 and 0 <= column < 18
            kind = rows[row][column] if inner else "d"
            units[row, column] = (kind, mos_row(pen.at(col_x(column), row_y(row)), **UNIT, kind="pfet", gate="top"))

    # tie sources and dummies to VDD
    for row in range(0, 7):
        pen.rect("m1", RING_X0 + 0.1, row_y(row) - 0.8, ring_x1 - 0.1, row_y(row) - 0.4)
    for (row, column), (kind, unit) in units.items():
        vdd = row_y(row) - 0.7
        if kind != "h1":
            to_line(pen, unit.strips[0], vdd)
        if kind == "d":
            to_line(pen, unit.strips[1], vdd)
            diode(pen, unit.strips[0], unit.gates["top"])

    # join the gate bars of neighbouring live units
    for row in range(6):
        for column in range(17):
            left, right = units[row, column], units[row, column + 1]
            if left[0] != "d" and right[0] != "d":
                gate, other = left[1].gates["top"], right[1].gates["top"]
                pen.rect("m1", gate.right, gate.bottom, other.left, gate.top)

    # join the half LSB pair
    h0 = next(unit for kind, unit in units.values() if kind == "h0")
    h1 = next(unit for kind, unit in units.values() if kind == "h1")
    y = h0.diff.bottom + 1.55
    pen.rect("m1", h0.strips[1].left, y - 0.13, h1.strips[0].right, y + 0.13)

    # assign tracks column by column
    ends = {}
    for column in range(18):
        nets = []
        for row in range(6):
            net = net_of(rows[row][column])
            if net and net not in nets:
                nets.append(net)
        if len(nets) > TRACKS:
            sys.exit(f"arona_dac.py: column {column} needs {len(nets)} tracks")
        for index, net in enumerate(nets):
            x = col_x(column) + TRACK0 + index * TRACK_PITCH
            jogs = []
            for row in range(6):
                kind, unit = units[row, column]
                if net_of(kind) != net:
                    continue
                y = unit.diff.bottom + JOG_Y
                pen.rect("m1", x - VIA1 / 2, y - WIRE / 2, unit.strips[1].right, y + WIRE / 2)
                via1(pen, x, y)
                jogs.append(y)
            if net == "IB_DAC":
                # The reference columns' tracks also strap every row's gate line.
                for row in range(6):
                    kind, unit = units[row, column]
                    if kind != "d":
                        gate = unit.gates["top"]
                        via1(pen, x, (gate.bottom + gate.top) / 2)
                top = row_y(5) + 2.5
                vwire(pen, "m2", x, row_y(0) + JOG_Y - VIA1 / 2, top)
                ends.setdefault(net, []).append((x, top))
            else:
                ends.setdefault(net, []).append((x, max(jogs)))
    return units, ends


def draw_bit(pen, bit, risers, lines):
    """One bit's steering switches, dumps and code inverter under two array boundaries.

    Each switch pair takes its unit net and its output up to the buses on metal 2 at a boundary,
    sends its gates down to the bit's metal 3 code lines and its dump's drain down to the VSS ring.
    """
    width = SWITCH_W[bit]
    fingers = 1 if width <= 4 else 2
    finger_w = width / fingers
    island = row_width(finger_w, 0.15, fingers)
    spacing = 0.35
    core_x, rep_x = boundary_x(4 * bit), boundary_x(4 * bit + 2)

    # place the islands west to east: core on and off, then rep off and on
    def switch(x, nets):
        row = mos_row(pen.at(x, SWITCH_Y), finger_w, 0.15, fingers, kind="pfet", gate="bottom")
        return row, nets

    if fingers == 1:
        core_on = switch(core_x - island / 2, ["unit", "out"])
        core_off = switch(core_x + island / 2 + spacing, ["unit", "VSS"])
        rep_on = switch(rep_x - island / 2, ["out", "unit"])
        rep_off = switch(rep_x - island / 2 - spacing - island, ["VSS", "unit"])
    else:
        core_on = switch(core_x - island / 2, ["unit", "out", "unit"])
        core_off = switch(core_x + island / 2 + spacing, ["unit", "VSS", "unit"])
        rep_on = switch(rep_x - island / 2, ["unit", "out", "unit"])
        rep_off = switch(rep_x - island / 2 - spacing - island, ["unit", "VSS", "unit"])

    jog_y = SWITCH_Y + finger_w + 0.28
    for pair in ((core_on, core_off), (rep_off, rep_on)):
        pen.rect("psdm", pair[0][0].diff.left - 0.125, SWITCH_Y - 0.125, pair[1][0].diff.right + 0.125,
                 SWITCH_Y + finger_w + 0.125)
    for side, on, off, net, out in (("core", core_on, core_off, f"core{bit}", "IDAC_CORE"),
                                     ("rep", rep_on, rep_off, f"rep{bit}", "IDAC_REP")):
        # join the unit strips above both islands and rise to the unit bus
        strips = [strip for row, nets in (on, off) for strip, name in zip(row.strips, nets) if name == "unit"]
        for strip in strips:
            to_line(pen, strip, jog_y + WIRE / 2)
        hwire(pen, "m1", min(s.left for s in strips), max(s.right for s in strips), jog_y)
        on_units = [strip for strip, name in zip(on[0].strips, on[1]) if name == "unit"]
        rise = on_units[0] if side == "core" else on_units[-1]
        x = (rise.left + rise.right) / 2
        via1(pen, x, jog_y)
        risers.setdefault(net, []).append((x, jog_y))

        # take the switch output up to its bus
        strip = on[0].strips[on[1].index("out")]
        x, y = (strip.left + strip.right) / 2, (strip.bottom + strip.top) / 2
        via1(pen, x, y)
        risers.setdefault(out, []).append((x, y))

        # take the gates down to the code lines
        for row, nets, line in ((on[0], on[1], "codeb"), (off[0], off[1], "code")):
            units = [strip for strip, name in zip(row.strips, nets) if name == "unit"]
            strip = units[0] if side == "core" else units[-1]
            gate = row.gates["bottom"]
            x, y = (strip.left + strip.right) / 2, (gate.bottom + gate.top) / 2
            via1(pen, x, y)
            lines[line].append((x, y))

        # drop the dump's drain to VSS
        strip = off[0].strips[off[1].index("VSS")]
        x, y = (strip.left + strip.right) / 2, (strip.bottom + strip.top) / 2
        via1(pen, x, y)
        lines["VSS"].append((x, y))

    # draw the code inverter between the two pairs
    x_p = (core_x + rep_x) / 2 - row_width(**INVERTER_P) / 2
    inverter_p = mos_row(pen.at(x_p, SWITCH_Y), **INVERTER_P, kind="pfet", gate="top")
    inverter_n = mos_row(pen.at(x_p + 0.48, NMOS_Y), **INVERTER_N, kind="nfet", gate="top")
    to_line(pen, inverter_p.strips[0], N_RING_BOTTOM + 0.1)
    to_line(pen, inverter_n.strips[1], 0.1)
    code_x = x_p - 0.5
    for gate in (inverter_p.gates["top"], inverter_n.gates["top"]):
        pen.rect("m1", code_x - VIA1 / 2, gate.bottom, gate.left, gate.top)
        via1(pen, code_x, (gate.bottom + gate.top) / 2)
    return code_x, inverter_p.gates["top"].center().y, inverter_p.strips[1], inverter_n.strips[0]


def build():
    rows = plan()
    layout, cell, pen = devices.new_cell("arona_dac")
    ring_x1 = col_x(18) + row_width(**UNIT) + 0.4 + TAP
    ring_y1 = row_y(6) + UNIT["w"] + 0.49 + 0.35 + TAP

    # draw the array, its n-well ring on VDD and the tap stripe under it
    units, ends = draw_array(pen, rows, ring_x1)
    well_ring(pen, RING_X0, N_RING_BOTTOM, ring_x1, ring_y1)
    stripe = tap_stripe(pen, RING_X0 + TAP + 0.3, STRIPE_Y, ring_x1 - TAP - 0.3, STRIPE_Y + 0.41, kind="n")
    pen.rect("m1", RING_X0, stripe.bottom, ring_x1, stripe.top)
    pen.rect("nsdm", RING_X0, STRIPE_Y - 0.125, ring_x1, STRIPE_Y + 0.41 + 0.125)
    for column in range(-1, 19):
        to_line(pen, units[-1, column][1].strips[0], stripe.top - 0.05)
        to_line(pen, units[-1, column][1].strips[1], stripe.top - 0.05)

    # fill the implant gaps between units, narrower than psdm.1's 0.38 um
    pen.rect("psdm", col_x(-1) - 0.125, row_y(-1) - 0.125, col_x(18) + row_width(**UNIT) + 0.125,
             row_y(6) + UNIT["w"] + 0.125)

    # draw the switches and inverters of every bit
    print("draw the switches and code inverters")
    risers = {}
    tap_ring(pen, RING_X0, 0.0, ring_x1, P_RING_TOP, kind="p")
    vss_y = P_RING_TOP - TAP / 2
    for bit in range(5):
        lines = {"code": [], "codeb": [], "VSS": []}
        code_x, gate_y, p_drain, n_drain = draw_bit(pen, bit, risers, lines)

        # join the gates on the bit's code lines
        for name, y in (("code", CODE_Y), ("codeb", CODEB_Y)):
            points = lines[name]
            for x, top in points:
                vwire(pen, "m2", x, top, y)
                via2(pen, x, y)
            xs = [x for x, _ in points] + [code_x if name == "code" else (p_drain.left + p_drain.right) / 2]
            hwire(pen, "m3", min(xs) - 0.2, max(xs) + 0.2, y, BUS_W)

        # wire the inverter: CODE from the south edge, complement from its drains
        vwire(pen, "m2", code_x, -0.125, gate_y)
        via2(pen, code_x, CODE_Y)
        label(pen, "m2", code_x, 0.0, f"CODE{bit}")
        x = (p_drain.left + p_drain.right) / 2
        top, bottom = (p_drain.bottom + p_drain.top) / 2, (n_drain.bottom + n_drain.top) / 2
        via1(pen, x, top)
        via1(pen, x, bottom)
        vwire(pen, "m2", x, bottom, top)
        via2(pen, x, CODEB_Y)

        # drop the dumps to the VSS ring
        for x, top in lines["VSS"]:
            vwire(pen, "m2", x, top, vss_y)
            via1(pen, x, vss_y)

    # draw the buses: array tracks come down to them, switch risers come up
    print("draw the buses")
    exit_x = boundary_x(9)
    for index, net in enumerate(BUSES):
        y = CHANNEL_TOP - BUS_W / 2 - index * BUS_PITCH
        xs = []
        for x, top in ends.get(net, []) + risers.get(net, []):
            vwire(pen, "m2", x, top, y)
            via2(pen, x, y)
            xs.append(x)
        if net == "IDAC_CORE":
            xs.append(exit_x + 1.0)
        if net == "IDAC_REP":
            via2(pen, exit_x, y)
            xs.append(exit_x)
        hwire(pen, "m3", min(xs) - 0.2, max(xs) + 0.2, y, BUS_W)

    # take the outputs north on metal 3, IDAC_REP over the IDAC_CORE bus on metal 2
    print("draw the ports")
    north = ring_y1 + 0.18
    jumper_y = CHANNEL_TOP + 0.6
    vwire(pen, "m2", exit_x, CHANNEL_TOP - BUS_W / 2 - BUS_PITCH, jumper_y)
    via2(pen, exit_x, jumper_y)
    vwire(pen, "m3", exit_x, jumper_y, north, BUS_W)
    vwire(pen, "m3", exit_x + 1.0, CHANNEL_TOP - BUS_W / 2, north, BUS_W)
    label(pen, "m3", exit_x, north - 0.1, "IDAC_REP")
    label(pen, "m3", exit_x + 1.0, north - 0.1, "IDAC_CORE")

    # take IB_DAC north on one reference track
    x, top = next((x, top) for x, top in ends["IB_DAC"] if x > exit_x + 3.0)
    vwire(pen, "m2", x, top, north)
    label(pen, "m2", x, north - 0.1, "IB_DAC")

    label(pen, "m1", (RING_X0 + ring_x1) / 2, ring_y1 - TAP / 2, "VDD")
    label(pen, "m1", (RING_X0 + ring_x1) / 2, TAP / 2, "VSS")

    # move the origin to the lower left corner
    area = cell.dbbox()
    cell.transform(db.DTrans(db.DVector(-area.left, -area.bottom)))
    cell.shapes(pen.layer("boundary")).insert(cell.dbbox())
    return layout


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: arona_dac.py [output GDS]")
    out = sys.argv[1] if len(sys.argv) > 1 else OUT
    layout = build()
    devices.write(layout, out)


if __name__ == "__main__":
    main()
