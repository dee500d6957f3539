#!/usr/bin/env python3
# ARONA balun layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import (band, cuts, diode, label, mim, mos_row, pad, res_bar, res_series, row_width,  # noqa: E402
                     strip_vias, tap_ring, via_stack, well_ring)

OUT = "build/gds/arona_balun.gds"

# Device sizes, as in the schematic
SPLITTER = {"w": 10.0, "l": 0.18, "nf": 36}     # XM_0 to XM_35
REPLICA = {"w": 10.0, "l": 0.18, "nf": 1}       # XMr
SWITCH = {"w": 5.0, "l": 0.15, "nf": 14}        # XMsw
MIRROR = {"w": 20.0, "l": 1.0, "nf": 6}         # XMbd, then XMbc_0 to XMbc_4
PARK = {"w": 0.42, "l": 0.15, "nf": 1}          # XMpark, XMpark2
COUPLING = 60.0                                 # XCc
TRIM = 15.8                                     # XCt
LOAD_W, LOAD_L = 5.73, 2.6                      # XRs, XRd and XRr bars
GATE_W, GATE_L = 0.35, 25.0                     # XRb

# Floorplan
TAP = 0.17
SIDE = 0.34            # diffusion to its tap ring
END = 1.0              # diffusion to its tap ring across a gate bar
DUMMY_GAP = 0.2        # diffusion end to the dummy poly
PITCH_X = LOAD_W + 1.3
PITCH_Y = LOAD_L + 2 * 2.28 + 0.9
MIM_X = 10.0
SPLIT_X = 82.0         # west end of the XM diffusion
SPLIT_Y = 27.0         # bottom of the XM diffusion
WIRE = 0.6


def hline(pen, layer, x0, x1, y, width=WIRE):
    return devices.hline(pen, layer, x0, x1, y, width)


def vline(pen, layer, x, y0, y1, width=WIRE):
    return devices.vline(pen, layer, x, y0, y1, width)


def load_array(pen, x, y, downward):
    """Nine load bars in three rows of three, facing heads joined; rows run up from y, or down with downward.

    Returns the heads on the row's near side (toward XM) and on the far side, each as a list per net:
    near holds the heads of the stage net (OUTP or OUTN), far the supply's.
    """
    stage, supply = [], []
    for row in range(3):
        body_y = y - row * PITCH_Y - LOAD_L if downward else y + row * PITCH_Y
        for column in range(3):
            heads = res_bar(pen.at(x + column * PITCH_X, body_y), LOAD_W, LOAD_L)
            near, far = (heads[1], heads[0]) if downward else (heads[0], heads[1])
            if row % 2:
                near, far = far, near
            stage.append(near)
            supply.append(far)
    for one in stage + supply:
        for other in stage + supply:
            gap = other.bottom - one.top
            if abs(one.left - other.left) < 0.01 and 0 < gap < 2.0:
                pen.rect("m1", one.left, one.top, one.right, other.bottom)
    return stage, supply


def spine(pen, heads, x0, x1, y0, y1):
    """A metal 2 spine over a column of bar heads, with via 1 into the heads that it passes."""
    for head in heads:
        if head.left <= x0 and head.right >= x1:
            cuts(pen, "via1", x0, head.bottom + 0.1, x1, head.top - 0.1, 0.15, 0.17, 0.085)
    return pen.rect("m2", x0, y0, x1, y1)


def build():
    layout, cell, pen = devices.new_cell("arona_balun")

    # draw XCc, top plate on X, bottom plate on G
    print("draw XCc and XCt")
    mim(pen.at(MIM_X, 0.0), COUPLING, COUPLING)
    g_plate = pen.rect("m3", MIM_X + COUPLING + 0.2, 20.0, MIM_X + COUPLING + 1.6, 40.0)

    # draw the splitter row XM in its own n-well on OUTP, dummy poly at both ends
    print("draw XM, XMr and the load bars")
    width = row_width(**SPLITTER)
    splitter = mos_row(pen.at(SPLIT_X, SPLIT_Y), **SPLITTER, kind="pfet", gate="both")
    for x in (SPLIT_X - DUMMY_GAP - SPLITTER["l"], SPLIT_X + width + DUMMY_GAP):
        pen.rect("poly", x, SPLIT_Y - 0.13, x + SPLITTER["l"], SPLIT_Y + SPLITTER["w"] + 0.13)
    ring_x0 = SPLIT_X - DUMMY_GAP - SPLITTER["l"] - 0.3 - TAP
    ring_x1 = SPLIT_X + width + DUMMY_GAP + SPLITTER["l"] + 0.3 + TAP
    outp_ring, _ = well_ring(pen, ring_x0, SPLIT_Y - END - TAP, ring_x1, SPLIT_Y + SPLITTER["w"] + END + TAP)

    # draw the replica unit XMr in line with XM, in an n-well of its own on SREP
    replica_x = ring_x0 - 1.27 - 0.36 - TAP - SIDE - row_width(**REPLICA)
    replica = mos_row(pen.at(replica_x, SPLIT_Y), **REPLICA, kind="pfet", gate="top")
    srep_ring, _ = well_ring(pen, replica_x - SIDE - TAP, SPLIT_Y - SIDE - TAP,
                             replica_x + row_width(**REPLICA) + SIDE + TAP, SPLIT_Y + REPLICA["w"] + END + TAP)

    # draw the load bars, XRs above XM and XRd below, mirrored about the row
    centre = SPLIT_X + width / 2
    array_x = centre - (2 * PITCH_X + LOAD_W) / 2
    outp_heads, vdd_heads = load_array(pen, array_x, outp_ring.top + 0.18 + 1.0 + 2.28, downward=False)
    outn_heads, vss_heads = load_array(pen, array_x, outp_ring.bottom - 0.18 - 1.0 - 2.28, downward=True)

    # collect OUTP and OUTN on metal 2 bands across the row, sources above and drains below
    outp_band = band(pen, splitter.strips[0::2], SPLIT_Y + 6.0, SPLIT_Y + 9.6)
    outn_band = band(pen, splitter.strips[1::2], SPLIT_Y + 0.4, SPLIT_Y + 4.0)
    for column in range(3):
        x = array_x + column * PITCH_X
        spine(pen, outp_heads, x + 1.6, x + 3.1, outp_band.bottom, max(h.top for h in outp_heads))
        spine(pen, vdd_heads, x + 3.8, x + 5.4, min(h.bottom for h in vdd_heads), max(h.top for h in vdd_heads) + 2.0)
        spine(pen, outn_heads, x + 1.6, x + 3.1, min(h.bottom for h in outn_heads), outn_band.top)
        spine(pen, vss_heads, x + 3.8, x + 5.4, min(h.bottom for h in vss_heads) - 2.0, max(h.top for h in vss_heads))
    for y in (outp_band.center().y,):
        pad(pen, outp_ring.left + TAP / 2, y)
        pad(pen, outp_ring.right - TAP / 2, y)
    pen.rect("m2", outp_ring.left, outp_band.bottom, outp_band.left, outp_band.top)
    pen.rect("m2", outp_band.right, outp_band.bottom, outp_ring.right, outp_band.top)

    # join the supplies above and below the arrays
    vdd_top = max(h.top for h in vdd_heads) + 2.0
    vss_bottom = min(h.bottom for h in vss_heads) - 2.0
    vdd_strap = pen.rect("m2", array_x, vdd_top - 1.5, array_x + 2 * PITCH_X + LOAD_W, vdd_top)
    vss_strap = pen.rect("m2", array_x, vss_bottom, array_x + 2 * PITCH_X + LOAD_W, vss_bottom + 1.5)

    # take OUTP and OUTN east as a pair on metal 3, mirrored about the row's middle
    east = outp_ring.right + 12.0 + TRIM
    mid = SPLIT_Y + SPLITTER["w"] / 2
    outp_y, outn_y = mid + 2.5, mid - 2.5
    for area, y in ((outp_band, outp_y), (outn_band, outn_y)):
        via_stack(pen, area.right - 2.0, y - 0.5, area.right, y + 0.5, "m2", "m3")
    outp_wire = hline(pen, "m3", outp_band.right - 2.0, east, outp_y, 1.0)
    outn_wire = hline(pen, "m3", outn_band.right - 2.0, east, outn_y, 1.0)
    label(pen, "m3", east - 0.5, outp_y, "OUTP")
    label(pen, "m3", east - 0.5, outn_y, "OUTN")

    # draw XCt on OUTP above the pair, bottom plate on VSS
    trim_x = outp_ring.right + 6.0
    trim_y = outp_y + 4.0
    trim_top, trim_bottom = mim(pen.at(trim_x, trim_y), TRIM, TRIM)
    via_stack(pen, trim_x + 1.0, outp_y - 0.5, trim_x + 3.0, outp_y + 0.5, "m3", "m4")
    pen.rect("m4", trim_x + 1.0, outp_y - 0.5, trim_x + 3.0, trim_y + 1.0)

    # draw the gate G: bottom plate east to both XM gate bars at the row's west end
    print("draw XMsw, the bias mirror, XRb, XRr and the park devices")
    top_gate, bottom_gate = splitter.gates["top"], splitter.gates["bottom"]
    g_x = top_gate.left
    via_stack(pen, g_x, top_gate.bottom, g_x + 0.6, top_gate.bottom + 0.6, "m1", "m3")
    via_stack(pen, g_x, bottom_gate.top - 0.6, g_x + 0.6, bottom_gate.top, "m1", "m3")
    pen.rect("m3", g_x, bottom_gate.top - 0.6, g_x + 0.6, top_gate.bottom + 0.6)
    pen.rect("m3", g_plate.left, mid - 0.4, g_x + 0.6, mid + 0.4)

    # draw the south strip: XMsw and the IB_BAL mirror in one p+ ring on VSS
    nmos_ring, _ = tap_ring(pen, 0.5, -25.0, 24.0, -2.5)
    switch = mos_row(pen.at(3.0, -9.2), **SWITCH, vt="lvt", gate="bottom")
    mirror = mos_row(pen.at(12.5, -24.3), **MIRROR, vt="lvt", gate="top")

    # wire IN west to the edge and X up to the top plate of XCc
    in_band = band(pen, switch.strips[0::2], -9.0, -7.3, west=0.0)
    label(pen, "m2", 0.3, (in_band.bottom + in_band.top) / 2, "IN")
    x_band = band(pen, switch.strips[1::2], -6.2, -4.4)
    via_stack(pen, x_band.left, x_band.bottom, x_band.right, x_band.top, "m2", "m4")
    pen.rect("m4", x_band.left, x_band.bottom, MIM_X + 1.0, 1.0)

    # wire the mirror: IB_BAL diode on strip 0, RG on the other drains, sources to the ring
    diode(pen, mirror.strips[0], mirror.gates["top"])
    vss_band = band(pen, mirror.strips[1::2], -23.3, -20.3, east=nmos_ring.right)
    pad(pen, nmos_ring.right - TAP / 2, -21.8)
    rg_band = band(pen, mirror.strips[2::2], -10.0, -7.0, east=26.6)
    ib = mirror.strips[0]
    pen.rect("m2", ib.left - 0.03, -30.0, ib.right + 0.03, ib.bottom + 1.0)
    strip_vias(pen, ib, ib.bottom + 0.2, ib.bottom + 1.0)
    label(pen, "m2", ib.center().x, -29.7, "IB_BAL")

    # draw XRb from RG (west head) to G (east head)
    rb_heads = res_bar(pen.at(28.5, -6.6 + GATE_W, rotation=270), GATE_W, GATE_L)
    rb_rg, rb_g = rb_heads
    pen.rect("m2", 26.0, -10.0, 26.6, rb_rg.center().y + 0.3)
    pad(pen, rb_rg.left + 0.4, rb_rg.center().y)
    hline(pen, "m2", 26.0, rb_rg.left + 0.6, rb_rg.center().y)

    # draw the park devices in an n-well ring on VDD, gates on DIFF and EN
    park_x = 58.0
    vdd_ring, _ = well_ring(pen, park_x, -14.0, park_x + 7.0, -3.2)
    parks = [mos_row(pen.at(park_x + 1.2 + index * 3.0, -8.5), **PARK, kind="pfet", gate="bottom")
             for index in range(2)]
    for park in parks:
        pen.rect("m1", park.strips[0].left, vdd_ring.top - TAP, park.strips[0].right, park.strips[0].top)

    # wire G: XRb east head, the park drains and the south edge of XCc's bottom plate
    g_y = -4.6
    pad(pen, rb_g.right - 0.4, rb_g.center().y)
    pen.rect("m2", rb_g.right - 0.6, rb_g.center().y - 0.3, rb_g.right, g_y + 0.3)
    hline(pen, "m2", rb_g.right - 0.6, parks[1].strips[1].right + 0.03, g_y)
    for park in parks:
        strip = park.strips[1]
        pen.rect("m1", strip.left, strip.bottom, strip.right, strip.top + 0.8)
        strip_vias(pen, strip, strip.top + 0.1, strip.top + 0.8)
        pen.rect("m2", strip.left - 0.03, strip.top + 0.1, strip.right + 0.03, g_y + 0.3)
    via_stack(pen, 56.0, g_y - 0.3, 58.0, g_y + 0.3, "m2", "m3")
    pen.rect("m3", 56.0, g_y - 0.3, 58.0, 0.0)

    # draw XRr, four bars in series from VDD (first bar) to SREP (last bar)
    _, rr_vdd, rr_srep = res_series(pen, 68.0, -14.0, LOAD_W, LOAD_L, 4, PITCH_X)

    # wire RG: XMr drain and gate, down past SREP on metal 3, west to XRb and the mirror
    print("wire RG, SREP, VDD, VSS, DIFF and EN")
    diode(pen, replica.strips[1], replica.gates["top"])
    rg_x, srep_x = 76.6, 75.2
    rep_rg = replica.strips[1]
    strip_vias(pen, rep_rg, SPLIT_Y + 0.3, SPLIT_Y + 1.3)
    pen.rect("m2", rep_rg.left - 0.03, SPLIT_Y + 0.3, rep_rg.right + 0.03, SPLIT_Y + 1.3)
    hline(pen, "m2", rg_x - WIRE / 2, rep_rg.right, SPLIT_Y + 0.8)
    vline(pen, "m2", rg_x, -2.4, SPLIT_Y + 1.1)
    via_stack(pen, rg_x - 0.3, -2.4, rg_x + 0.3, -1.8, "m2", "m3")
    hline(pen, "m3", srep_x - 1.2, rg_x + 0.3, -2.1)
    via_stack(pen, srep_x - 1.8, -2.4, srep_x - 1.2, -1.8, "m2", "m3")
    hline(pen, "m2", 26.0, srep_x - 1.2, -2.1)
    vline(pen, "m2", 26.3, -10.0, -1.8)

    # wire SREP: XMr source and its well ring, down to the last XRr bar
    rep_srep = replica.strips[0]
    strip_vias(pen, rep_srep, SPLIT_Y + 2.0, SPLIT_Y + 3.0)
    pen.rect("m2", srep_x - WIRE / 2, SPLIT_Y + 2.0, rep_srep.right + 0.03, SPLIT_Y + 3.0)
    pad(pen, srep_ring.left + TAP / 2, SPLIT_Y + 2.5)
    vline(pen, "m2", srep_x, -5.3, SPLIT_Y + 3.0)
    hline(pen, "m2", srep_x - WIRE / 2, rr_srep.center().x + WIRE / 2, -5.0)
    vline(pen, "m2", rr_srep.center().x, rr_srep.center().y, -5.0)
    pad(pen, rr_srep.center().x, rr_srep.center().y)

    # run the south buses on metal 3: VSS, VDD and DIFF
    east_vss, east_vdd = 100.5, 104.0
    vss_bus = hline(pen, "m3", 0.5, 127.0, -26.3, 1.0)
    vdd_bus = hline(pen, "m3", 57.0, east_vdd + 0.5, -28.0, 1.0)
    diff_bus = hline(pen, "m3", 3.0, park_x + 5.0, -29.6, 0.8)
    label(pen, "m3", 3.5, -29.6, "DIFF")
    label(pen, "m3", 2.0, -26.3, "VSS")

    # tie the p+ ring to VSS
    for x in (6.0, 20.0):
        pad(pen, x, nmos_ring.bottom + TAP / 2)
        pen.rect("m2", x - 0.5, -26.8, x + 0.5, nmos_ring.bottom + 0.2)
        via_stack(pen, x - 0.5, -26.8, x + 0.5, -25.8, "m2", "m3")

    # wire DIFF to the XMsw gate bar and the first park gate, EN to the second
    gate = switch.gates["bottom"]
    via_stack(pen, gate.left, gate.top - 0.4, gate.left + 0.4, gate.top, "m1", "m2")
    pen.rect("m2", gate.left, -30.0, gate.left + 0.4, gate.top)
    via_stack(pen, gate.left, -30.0, gate.left + 0.4, -29.2, "m2", "m3")
    for index, park in enumerate(parks):
        gate = park.gates["bottom"]
        x = gate.center().x
        via_stack(pen, x - 0.2, gate.top - 0.4, x + 0.2, gate.top, "m1", "m2")
        pen.rect("m2", x - 0.2, -30.0 if index else -30.0, x + 0.2, gate.top)
        if index == 0:
            via_stack(pen, x - 0.2, -30.0, x + 0.2, -29.2, "m2", "m3")
        else:
            label(pen, "m2", x, -29.9, "EN")

    # join VDD: the load bars' strap, the park ring and the first XRr bar, down the east side
    vline(pen, "m2", east_vdd, -28.5, vdd_top, 1.0)
    pen.rect("m2", vdd_strap.right, vdd_top - 1.5, east_vdd + 0.5, vdd_top)
    via_stack(pen, east_vdd - 0.5, -28.5, east_vdd + 0.5, -27.5, "m2", "m3")
    label(pen, "m2", east_vdd, vdd_top - 0.7, "VDD")
    for x in (vdd_ring.right - 1.0, rr_vdd.center().x):
        pen.rect("m2", x - 0.5, -28.5, x + 0.5, -14.0 if x < park_x + 8 else rr_vdd.center().y)
        via_stack(pen, x - 0.5, -28.5, x + 0.5, -27.5, "m2", "m3")
    pad(pen, vdd_ring.right - 1.0, vdd_ring.bottom + TAP / 2)
    pad(pen, rr_vdd.center().x, rr_vdd.center().y)

    # join VSS: the load bars' strap, XCt's bottom plate and the south bus
    vline(pen, "m2", east_vss, -26.8, vss_strap.top, 1.0)
    pen.rect("m2", vss_strap.right, vss_strap.bottom, east_vss + 0.5, vss_strap.top)
    via_stack(pen, east_vss - 0.5, -26.8, east_vss + 0.5, -25.8, "m2", "m3")
    pen.rect("m3", trim_x + TRIM + 0.2, trim_y, 127.0, trim_y + 1.0)
    via_stack(pen, 126.0, trim_y, 127.0, trim_y + 1.0, "m2", "m3")
    pen.rect("m2", 126.0, -26.8, 127.0, trim_y + 1.0)
    via_stack(pen, 126.0, -26.8, 127.0, -25.8, "m2", "m3")

    cell.shapes(pen.layer("boundary")).insert(cell.dbbox())
    return layout


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: arona_balun.py [output GDS]")
    out = sys.argv[1] if len(sys.argv) > 1 else OUT
    layout = build()
    devices.write(layout, out)


if __name__ == "__main__":
    main()
