#!/usr/bin/env python3
# ARONA noise-cancelling core layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import (SIDE_TAP, TAP_WIDTH, band, cuts, diode, grown, label, mim, mos_cap, mos_row,  # noqa: E402
                     pad, res_bar, res_series, row_width, strip_vias, tap_ring, tap_stripe, via_stack, well_ring)

OUT = "build/gds/arona_core.gds"

# Device sizes, as in the schematic
INPUT = {"w": 3.0, "l": 0.15, "nf": 40}            # M1
CASCODE = {"w": 2.0, "l": 0.15, "nf": 40}          # M1c
SINK = {"w": 3.0, "l": 0.3, "nf": 21}              # each half of Ms, with its dummy
SINK_DIODE = {"w": 3.0, "l": 0.3, "nf": 1}         # Msd
STACK = {"w": 4.0, "l": 0.15, "nf": 1}             # Mb1
INVERTER = {"w": 6.0, "l": 0.2, "nf": 40}          # M2n, M2p
SUPPLY = {"w": 37.5, "l": 0.5, "nf": 24}           # M2s, M2s2
SUPPLY_DIODE = {"w": 18.75, "l": 0.5, "nf": 1}     # M2sd
TRANSCONDUCTOR = {"w": 3.5, "l": 0.16, "nf": 30}    # M3
TRANSCONDUCTOR_DIODE = {"w": 0.54, "l": 0.16, "nf": 1}  # M3d
SINK_FILTER = {"w": 50.0, "l": 4.0, "nf": 2}       # CGS
GATE_BYPASS = {"w": 50.0, "l": 4.0, "nf": 12}      # CG2S
DECOUPLING = {"w": 50.0, "l": 4.0, "nf": 30}       # one row of CP or CL: three devices of ten fingers
DECOUPLING_WIDTH = 5 * row_width(50.0, 4.0, 6) + 4 * (2 * SIDE_TAP + TAP_WIDTH)
COUPLING = 50.0                                    # Ccn, Ccp, Cc3
GATE_CAP = 45.0                                    # CG1
CASCODE_CAP = 32.0                                 # CGC
BYPASS_MIM = 100.0                                 # CPm, CLm
RIPPLE_MIM = 6.8                                   # Ck
RES_W = 1.41
WIDE_W = 5.73
PITCH = RES_W + 1.3

# Floorplan
COUPLING_X = 52.0        # west edge of Ccn, Ccp and Cc3
INVERTER_X = 108.0       # west edge of M2p's ring
RING_TOP = 107.0         # north tap of the VSS ring round the input stage, M2n and CL
TAP = 0.17
SIDE = 0.34              # diffusion to its tap ring
WELL_GAP = 0.3           # p+ tap to the next n-well
SKIRT = 1.6              # bottom plate at full width beyond capm's 0.2 um, so wires stay 1.34 um off capm
BAR_W = 0.6              # width of the signal wires


def hline(pen, layer, x0, x1, y, width=BAR_W):
    return devices.hline(pen, layer, x0, x1, y, width)


def vline(pen, layer, x, y0, y1, width=BAR_W):
    return devices.vline(pen, layer, x, y0, y1, width)


def via_field(pen, name, area, pitch=1.0):
    """A sparse array of one cut layer over a box, for wide straps."""
    size = 0.15 if name == "via1" else 0.2
    cuts(pen, name, area.left, area.bottom, area.right, area.top, size, pitch - size, 0.1)


def strap(pen, x0, y0, x1, y1, bottom="m1", top="m4", pitch=1.0):
    """A wide strap on every metal from bottom to top, with sparse cuts between them."""
    levels = ["m1", "m2", "m3", "m4"]
    levels = levels[levels.index(bottom):levels.index(top) + 1]
    area = db.DBox(x0, y0, x1, y1)
    for level in levels:
        pen.rect(level, x0, y0, x1, y1)
    for level in levels[:-1]:
        via_field(pen, {"m1": "via1", "m2": "via2", "m3": "via3"}[level], area, pitch)
    return area


def skirts(pen, capm, sides, depth=SKIRT):
    """Bottom plate extensions at full length on the named sides of a MIM (capm box)."""
    plate = grown(capm, 0.2)
    boxes = {
        "west": (plate.left - depth, plate.bottom, plate.left, plate.top),
        "east": (plate.right, plate.bottom, plate.right + depth, plate.top),
        "south": (plate.left, plate.bottom - depth, plate.right, plate.bottom),
        "north": (plate.left, plate.top, plate.right, plate.top + depth),
    }
    return {side: pen.rect("m3", *boxes[side]) for side in sides}


def skirt_vias(pen, skirt, below):
    """Via 2 from a metal 2 area below into a bottom plate skirt, kept 0.3 um off capm."""
    area = skirt & below
    if area.empty() or area.width() < 0.6 or area.height() < 0.6:
        return
    inner = db.DBox(area.left + 0.15, area.bottom + 0.15, area.right - 0.15, area.top - 0.15)
    cuts(pen, "via2", inner.left, inner.bottom, inner.right, inner.top, 0.2, 0.3, 0.1)


def bar_pad(pen, gate, x, top="m2"):
    """A via stack from a gate bar's metal 1 up to another metal, hanging below the bar's top edge."""
    return via_stack(pen, x - 0.2, gate.top - 0.4, x + 0.2, gate.top, "m1", top)


def draw_mim(pen, x, y, size, sides):
    """A MIM with its capm box and the bottom plate skirts asked for."""
    top, bottom = mim(pen.at(x, y), size, size)
    capm = db.DBox(x, y, x + size, y + size)
    return top, bottom, capm, skirts(pen, capm, sides)


def decoupling_bank(pen, x, y, vt):
    """CP or CL: two rows of MOS capacitor fingers in tapped segments, gate straps at both ends, a p+ ring
    and the MIM above.

    Returns the ring, the MIM's capm box, its skirts, the west and east gate straps and the rows' plates.
    """
    rows = [mos_cap(pen.at(x, y + index * (DECOUPLING["w"] + 1.3)), **DECOUPLING, vt=vt, segments=5)
            for index in range(2)]
    width = DECOUPLING_WIDTH
    gates = [gate for _, _, bars in rows for gate in bars.values()]
    straps = []
    for strap_x in (x - 1.0, x + width + 0.3):
        low = min(gate.bottom for gate in gates)
        high = max(gate.top for gate in gates)
        straps.append(pen.rect("m1", strap_x, low, strap_x + 0.7, high))
        for gate in gates:
            pen.rect("m1", min(strap_x, gate.left), gate.bottom, max(strap_x + 0.7, gate.right), gate.top)
    upper, lower = rows[0][2]["top"], rows[1][2]["bottom"]
    pen.rect("m1", upper.left, upper.top, upper.right, lower.bottom)

    ring, _ = tap_ring(pen, x - 1.0 - 0.67 - TAP, y - 1.0 - 0.49 - TAP, x + width + 2.17,
                       y + 2 * DECOUPLING["w"] + 1.3 + 0.49 + 0.5 + TAP)

    # place the MIM over the middle of the rows, bottom plate on VSS
    mx = round(x + width / 2 - BYPASS_MIM / 2, 2)
    my = round(y + DECOUPLING["w"] + 0.65 - BYPASS_MIM / 2, 2)
    top, bottom, capm, sides = draw_mim(pen, mx, my, BYPASS_MIM, ["west", "east", "south", "north"])
    for _, plate, _ in rows:
        for side in ("west", "east"):
            skirt_vias(pen, sides[side], plate)

    # tie the ring to the rows' plates across the outer gate bars
    for (_, plate, _), outer in zip(rows, ("bottom", "top")):
        for finger_x in (x + 8.0, x + width / 2, x + width - 8.0):
            if outer == "bottom":
                pen.rect("m2", finger_x - 0.5, ring.bottom, finger_x + 0.5, plate.bottom + 1.0)
                pad(pen, finger_x, ring.bottom + TAP / 2)
            else:
                pen.rect("m2", finger_x - 0.5, plate.top - 1.0, finger_x + 0.5, ring.top)
                pad(pen, finger_x, ring.top - TAP / 2)

    # take the gate straps up to metal 4 and into the top plate
    for index, gate_strap in enumerate(straps):
        for y_top in (y + 20.0, y + 50.65, y + 81.3):
            via_stack(pen, gate_strap.left, y_top - 3.0, gate_strap.right, y_top + 3.0, "m1", "m4")
            if index == 0:
                pen.rect("m4", gate_strap.left, y_top - 3.0, capm.left + 1.0, y_top + 3.0)
            else:
                pen.rect("m4", capm.right - 1.0, y_top - 3.0, gate_strap.right, y_top + 3.0)
    return {"ring": ring, "capm": capm, "skirts": sides, "straps": straps, "plates": [r[1] for r in rows]}


def build():
    layout, cell, pen = devices.new_cell("arona_core")

    # draw the coupling MIMs, top plate on RFIN or Y, bottom plate skirt on the inverter side
    print("draw Ccn, Ccp, Cc3, CG1 and CGC")
    _, _, ccn_capm, ccn_skirt = draw_mim(pen, COUPLING_X, 2.5, COUPLING, ["east"])
    _, _, ccp_capm, ccp_skirt = draw_mim(pen, COUPLING_X, 55.5, COUPLING, ["east"])
    _, _, cc3_capm, cc3_skirt = draw_mim(pen, COUPLING_X, 110.0, COUPLING, ["east"])
    _, _, cg1_capm, cg1_skirt = draw_mim(pen, 1.5, 163.5, GATE_CAP, ["north"])
    _, _, cgc_capm, cgc_skirt = draw_mim(pen, COUPLING_X, 166.0, CASCODE_CAP, ["north"])

    # draw the sink row: Ms in two halves with end dummies, Msd between them
    # The RFIN drains and the SD sources each keep their metal 1 to their own band.
    print("draw Ms, Msd, M1 and M1c")
    sy = 86.0
    half = row_width(**SINK)
    sink_west = mos_row(pen.at(2.0, sy), **SINK, vt="lvt", gate="bottom", dummy="first",
                        short=[(2, 1.55, 2.95), (1, 0.1, 1.45)])
    diode_x = 2.0 + half + 1.0
    sink_diode = mos_row(pen.at(diode_x, sy), **SINK_DIODE, vt="lvt", gate="top")
    sink_east = mos_row(pen.at(diode_x + row_width(**SINK_DIODE) + 1.0, sy), **SINK, vt="lvt", gate="bottom",
                        dummy="last", short=[(1, 1.55, 2.95), (0, 0.1, 1.45)])

    # draw M1 and M1c side by side, gate bars on top, with a p+ tap stripe below them
    # M1c's narrower fingers start higher, so that both gate bars lie in one line. The D1 strips
    # stop their metal 1 at the D1 band, so that it does not run beside RFIN and Y.
    my = 92.0
    cascode_y = my + INPUT["w"] - CASCODE["w"]
    m1 = mos_row(pen.at(2.0, my), **INPUT, vt="lvt", gate="top", short=(1, 0.8, 1.8))
    m1c = mos_row(pen.at(2.0 + row_width(**INPUT) + 1.0, cascode_y), **CASCODE, vt="lvt", gate="top",
                  short=[(0, 0.1, 0.75), (1, 1.2, 1.85)])
    stripe = tap_stripe(pen, 1.2, 90.4, 42.5, 90.4 + TAP_WIDTH)
    pen.rect("m1", 0.5, stripe.bottom, stripe.right, stripe.top)
    pen.rect("psdm", 0.5, 90.4 - 0.125, 1.3, 90.4 + TAP_WIDTH + 0.125)

    # join D1: M1 drains and M1c sources
    band(pen, m1.strips[1::2] + m1c.strips[0::2], cascode_y + 0.13, cascode_y + 0.78)

    # collect RFIN: M1 sources and Ms drains, joined on metal 3 and 4 at the west stub
    rfin_m1 = band(pen, m1.strips[0::2], my + 2.21, my + 2.86)
    rfin_sink = band(pen, sink_west.strips[2:21:2] + sink_east.strips[1:20:2], sy + 1.7, sy + 2.8)
    stub = db.DBox(-4.0, 84.5, 1.9, 95.3)
    for area in (rfin_m1, rfin_sink):
        cuts(pen, "via2", area.left, area.bottom, area.right, area.top, 0.2, 0.2, 0.085)
        for level in ("m3", "m4"):
            pen.rect(level, stub.left, area.bottom - 0.1, area.right + 0.1, area.top + 0.1)
        cuts(pen, "via3", stub.right + 0.5, area.bottom - 0.1, area.right + 0.1, area.top + 0.1, 0.2, 0.2, 0.09)
    for level in ("m3", "m4"):
        pen.rect(level, stub.left, stub.bottom, stub.right, stub.top)
    cuts(pen, "via3", stub.left, stub.bottom, stub.right, stub.top, 0.2, 0.2, 0.09)
    pen.rect("m4", rfin_sink.right - 0.5, 85.6, ccp_capm.left + 1.0, rfin_sink.top + 0.1)
    pen.rect("m4", ccp_capm.left + 8.0, ccn_capm.top - 1.0, ccp_capm.right - 8.0, ccp_capm.bottom + 1.0)
    label(pen, "m4", -2.0, (stub.bottom + stub.top) / 2, "RFIN")

    # collect Y: M1c drains, up to metal 4, north to R1 and Cc3
    y_band = band(pen, m1c.strips[1::2], cascode_y + 1.21, cascode_y + 1.86)
    cuts(pen, "via2", y_band.left, y_band.bottom, y_band.right, y_band.top, 0.2, 0.2, 0.085)
    pen.rect("m3", y_band.left - 0.1, y_band.bottom - 0.1, y_band.right + 0.1, y_band.top + 0.1)
    cuts(pen, "via3", y_band.left - 0.1, y_band.bottom - 0.1, y_band.right + 0.1, y_band.top + 0.1, 0.2, 0.2, 0.09)
    pen.rect("m4", y_band.left - 0.1, y_band.bottom - 0.1, y_band.right + 0.1, y_band.top + 0.1)
    y_x = y_band.right - 4.0
    pen.rect("m4", y_x, y_band.bottom - 0.1, y_band.right + 0.1, 113.0)
    pen.rect("m4", y_x, 110.0, cc3_capm.left + 1.0, 113.0)

    # draw R1 from Y up to VDD
    r1_heads = res_bar(pen.at(42.5, 111.0), WIDE_W, 4.0)
    head = r1_heads[0]
    via_stack(pen, head.left + 0.2, head.bottom + 0.1, head.right - 0.2, head.top - 0.1, "m1", "m4")
    pen.rect("m4", y_x, head.bottom + 0.1, head.right - 0.2, 113.0)
    head = r1_heads[1]
    via_stack(pen, head.left + 0.2, head.bottom + 0.1, head.right - 0.2, head.top - 0.1, "m1", "m3")
    # Keep the VDD riser 6 um off Cc3's bottom plate (G3) until Cc3 ends, then jog east between CG1 and CGC.
    for x0, y0, x1, y1 in ((43.0, head.bottom + 0.1, 45.5, 159.5), (43.0, 157.0, 50.5, 159.5),
                           (48.0, 157.0, 50.5, 214.0)):
        pen.rect("m2", x0, y0, x1, y1)
        pen.rect("m3", x0, y0, x1, y1)
    via_field(pen, "via2", db.DBox(43.0, head.top + 1.0, 45.5, 157.0))
    via_field(pen, "via2", db.DBox(48.0, 159.5, 50.5, 212.5))

    # wire Msd as a diode, its source and drain down out of the row
    print("draw Rs1, Rs2, Rsd, Rgs and CGS")
    diode(pen, sink_diode.strips[1], sink_diode.gates["top"])
    sdd_strip, idac_strip = sink_diode.strips
    pen.rect("m1", sdd_strip.left, 82.5, sdd_strip.right, sdd_strip.bottom + 0.1)
    pen.rect("m1", idac_strip.left, 83.5, idac_strip.right, idac_strip.bottom + 0.1)

    # draw the sink degeneration, its diode's and the gate filter resistor
    rs1 = res_bar(pen.at(3.3, 76.92), WIDE_W, 4.0)
    rs2 = res_bar(pen.at(10.3, 76.92), WIDE_W, 4.0)
    rsd = res_bar(pen.at(17.3, 80.92 - 25.8), RES_W, 25.8)
    _, idac_head, gs_head = res_series(pen, 20.5, 80.92 - 21.5, RES_W, 21.5, 4, PITCH, first_join=0)
    _, cgs_plate, cgs_gates = mos_cap(pen.at(34.0, 28.0), **SINK_FILTER, end_taps=True)

    # take SD from the sink sources down to Rs1 and Rs2
    band(pen, sink_west.strips[1::2] + sink_east.strips[0:21:2], sy + 0.2, sy + 1.3)
    pen.rect("m2", 5.0, 81.3, 6.2, sy + 1.3)
    pen.rect("m2", rs1[1].left, 81.3, rs2[1].right, 82.6)
    for head in (rs1[1], rs2[1]):
        cuts(pen, "via1", head.left, 81.3, head.right, 82.6, 0.15, 0.17, 0.085)

    # join GS: both sink halves, CGS and Rgs, on metal 3
    for gate in (sink_west.gates["bottom"], sink_east.gates["bottom"]):
        x = (gate.left + gate.right) / 2
        bar_pad(pen, gate, x, "m3")
        pen.rect("m3", x - 0.3, 83.9, x + 0.3, gate.top)
    gs_x = 38.5
    west_gate = sink_west.gates["bottom"]
    pen.rect("m3", (west_gate.left + west_gate.right) / 2 - 0.3, 83.9, gs_x + 0.3, 84.5)
    gate = cgs_gates["top"]
    via_stack(pen, gs_x - 0.2, gate.bottom, gs_x + 0.2, gate.bottom + 0.4, "m1", "m3")
    pen.rect("m3", gs_x - 0.3, gate.bottom, gs_x + 0.3, 84.5)
    x = (gs_head.left + gs_head.right) / 2
    via_stack(pen, x - 0.3, gs_head.top - 0.8, x + 0.3, gs_head.top - 0.1, "m1", "m3")
    pen.rect("m3", x - 0.3, gs_head.top - 0.8, x + 0.3, 84.5)

    # wire SDD to Rsd and IDAC to Rgs
    pen.rect("m1", sdd_strip.left, 82.5, rsd[1].left + 0.5, 82.8)
    pen.rect("m1", idac_strip.left, 83.5, idac_head.right, 83.8)
    pen.rect("m1", idac_head.left, idac_head.top - 0.2, idac_head.right, 83.8)
    label(pen, "m1", idac_strip.center().x, 84.5, "IDAC")

    # return the sink resistors and CGS to VSS
    strap(pen, 0.5, 0.67, 2.5, 80.0)
    pen.rect("m1", 2.5, rs1[0].bottom + 0.2, rs2[0].right, rs1[0].top - 0.2)
    pen.rect("m1", 2.5, rsd[0].bottom + 0.3, rsd[0].right, rsd[0].top - 0.3)
    pen.rect("m2", cgs_plate.left + 2.0, -5.0, cgs_plate.left + 5.0, cgs_plate.bottom + 2.0)

    # draw the cascode and M1 gate bias
    print("draw the gate bias: Rcas, Rgc, Rg1, Rb, Mb1")
    bank_x, bank_top = 4.0, 158.0
    rcas = res_bar(pen.at(bank_x, bank_top, rotation=270), RES_W, 21.0)
    _, rgc_cas, rgc_gc = res_series(pen, bank_x, bank_top - PITCH, RES_W, 21.5, 4, PITCH, horizontal=True)
    _, rg1_g1, rg1_g1b = res_series(pen, bank_x, bank_top - 5 * PITCH, RES_W, 17.2, 5, PITCH, horizontal=True)
    _, rb_xb, rb_vss = res_series(pen, bank_x, bank_top - 10 * PITCH, RES_W, 25.0, 2, PITCH, horizontal=True)
    stack = mos_row(pen.at(10.0, 109.5), **STACK, vt="lvt", gate="top")
    diode(pen, stack.strips[1], stack.gates["top"])

    # wire IB_CAS: Rcas and Rgc
    pen.rect("m1", 2.0, rgc_cas.bottom, rcas[0].right, rcas[0].top)
    label(pen, "m1", 2.3, rcas[0].center().y, "IB_CAS")

    # wire G1B: Rcas, Rg1 and the Mb1 diode
    gate = stack.gates["top"]
    for head in (rcas[1], rg1_g1b):
        pad(pen, head.right - 0.4, head.center().y)
        hline(pen, "m2", head.right - 0.6, 24.8, head.center().y)
    via_stack(pen, gate.left, gate.bottom, gate.left + 0.4, gate.bottom + 0.4, "m1", "m2")
    hline(pen, "m2", gate.left, 24.8, gate.bottom + 0.2)
    vline(pen, "m2", 24.5, gate.bottom - 0.1, rcas[1].center().y + 0.3)

    # wire XB: Rb to the Mb1 source; Rb's other end to the ring
    source = stack.strips[0]
    xb_x = rb_xb.left + 0.4
    pad(pen, xb_x, rb_xb.center().y)
    strip_vias(pen, source, 110.1, 110.9)
    vline(pen, "m2", xb_x, 110.1, rb_xb.center().y + 0.2)
    pen.rect("m2", xb_x - 0.3, 110.1, source.right + 0.03, 110.9)
    pen.rect("m1", 0.5, rb_vss.bottom, rb_vss.right, rb_vss.top)

    # wire G1: Rg1, the M1 gate bar and CG1's top plate
    gate = m1.gates["top"]
    pad(pen, rg1_g1.left + 0.4, rg1_g1.center().y)
    hline(pen, "m2", 1.0, rg1_g1.left + 0.6, rg1_g1.center().y)
    vline(pen, "m2", 1.3, gate.bottom, 161.0)
    via_stack(pen, gate.left, gate.bottom, gate.left + 0.4, gate.bottom + 0.4, "m1", "m2")
    pen.rect("m2", 1.0, gate.bottom, gate.left + 0.4, gate.bottom + 0.4)
    via_stack(pen, 1.0, 160.2, 2.2, 161.4, "m2", "m4")
    pen.rect("m4", 1.0, 160.2, 6.0, cg1_capm.bottom + 2.0)

    # wire GC: Rgc, the M1c gate bar and CGC's top plate, over G1B on metal 3 and over VDD on metal 4
    gate = m1c.gates["top"]
    gc_x = 35.5
    y = rgc_gc.center().y
    via_stack(pen, rgc_gc.left + 0.2, y - 0.3, rgc_gc.left + 0.8, y + 0.3, "m1", "m3")
    hline(pen, "m3", rgc_gc.left + 0.2, gc_x + 0.3, y)
    via_stack(pen, gc_x - 0.3, y - 0.3, gc_x + 0.3, y + 0.3, "m2", "m3")
    via_stack(pen, gc_x - 0.2, gate.bottom, gc_x + 0.2, gate.bottom + 0.4, "m1", "m2")
    vline(pen, "m2", gc_x, gate.bottom, 161.4)
    hline(pen, "m2", gc_x - 0.3, 45.0, 160.9, width=1.0)
    via_stack(pen, 44.0, 160.4, 45.0, 161.4, "m2", "m4")
    pen.rect("m4", 44.0, 160.4, 58.0, 161.4)
    pen.rect("m4", 55.0, 160.4, 58.0, cgc_capm.bottom + 2.0)

    # ring the bias corner with VSS, tie CG1 and CGC bottom plates to it
    bias_ring, _ = tap_ring(pen, 0.5, RING_TOP + TAP + 0.3, 104.0, 212.0)
    for skirt in (cg1_skirt["north"], cgc_skirt["north"]):
        below = pen.rect("m2", skirt.left, skirt.bottom, skirt.right, bias_ring.top)
        skirt_vias(pen, skirt, below)
        for x in (skirt.left + 2.0, skirt.center().x, skirt.right - 2.0):
            pad(pen, x, bias_ring.top - TAP / 2)

    # draw the VSS ring round the input stage, the couplers, M2n and CL
    print("draw M2n, M2p, M3, RL, RF, RT, RFp, R3b")
    vss_ring, _ = tap_ring(pen, 0.5, 0.5, 278.7, RING_TOP + TAP)
    pen.rect("psdm", 0.5 - 0.125, RING_TOP, 104.0 + 0.125, bias_ring.bottom + 0.1)
    for x in (10.0, 60.0, 100.0):
        pen.rect("m1", x, RING_TOP, x + 1.0, bias_ring.bottom + 0.1)

    # draw M2n below OUT, gate bar on the far side
    # M2n, M2p and M3 keep their drain metal 1 to the OUT band: full-length strips beside the sources
    # and gates added about a quarter to OUT's extracted load and to the Miller coupling.
    ix = INVERTER_X + TAP + SIDE
    ny = RING_TOP - SIDE - INVERTER["w"]
    m2n = mos_row(pen.at(ix, ny), **INVERTER, vt="lvt", gate="bottom", short=(1, 3.05, 5.85))
    vss_band = band(pen, m2n.strips[0::2], ny + 0.2, ny + 2.6)
    out_band_n = band(pen, m2n.strips[1::2], ny + 3.1, ny + 5.8, east=131.5)
    cuts(pen, "via2", vss_band.left, vss_band.bottom, vss_band.right, vss_band.top - 0.5, 0.2, 0.2, 0.085)
    cuts(pen, "via2", out_band_n.left, out_band_n.bottom, out_band_n.left + 21.4, out_band_n.top, 0.2, 0.2, 0.085)

    # take the M2n sources east to the CL bank and its MIM on metal 2 to 4
    vss_top = vss_band.top - 0.45
    pen.rect("m3", vss_band.left, vss_band.bottom, 156.4, vss_top)
    pen.rect("m2", vss_band.right, vss_band.bottom, 156.4, vss_band.top)
    via_field(pen, "via2", db.DBox(131.0, vss_band.bottom, 155.6, vss_top), 0.8)
    pen.rect("m4", 131.0, vss_band.bottom, 155.6, vss_top)
    via_field(pen, "via3", db.DBox(131.0, vss_band.bottom, 155.6, vss_top), 0.8)

    # draw M2p in its own n-well on TOP
    top_ring, _ = well_ring(pen, INVERTER_X, RING_TOP + TAP + WELL_GAP + 0.18, INVERTER_X + 2 * (TAP + SIDE) +
                            row_width(**INVERTER), RING_TOP + 8.82)
    py = top_ring.bottom + TAP + SIDE
    m2p = mos_row(pen.at(ix, py), **INVERTER, kind="pfet", gate="top", short=(1, 0.15, 3.0))
    out_band_p = band(pen, m2p.strips[1::2], py + 0.24, py + 2.74)
    top_band = band(pen, m2p.strips[0::2], py + 3.14, py + 5.8, west=top_ring.left - 0.03, east=top_ring.right + 0.03)
    for x in (top_ring.left + TAP / 2, top_ring.right - TAP / 2):
        pad(pen, x, (top_band.bottom + top_band.top) / 2)
    cuts(pen, "via2", out_band_p.left, out_band_p.bottom, out_band_p.right, out_band_p.top, 0.2, 0.2, 0.085)
    top_m3 = pen.rect("m3", ix, top_band.bottom + 0.6, m2p.diff.right, top_band.top - 0.16)
    cuts(pen, "via2", top_m3.left, top_m3.bottom, top_m3.right, top_m3.top, 0.2, 0.2, 0.085)

    # draw the OUT bus over the M2n and M2p drains, east to M3
    out_bus = pen.rect("m3", ix + 0.1, out_band_n.bottom - 0.06, m2n.diff.right + 0.4, out_band_p.top + 0.05)
    pen.rect("m3", ix + 0.1, out_band_p.bottom - 0.06, out_band_p.right, out_band_p.top + 0.05)
    label(pen, "m3", 120.0, (out_bus.bottom + out_bus.top) / 2, "OUT")

    # draw the VDD ring round M3, M2s and CG2S
    vdd_ring, _ = well_ring(pen, 132.2, top_ring.bottom, 188.1, 213.17)

    # draw M3 and its diode M3d
    m3 = mos_row(pen.at(vdd_ring.left + TAP + SIDE, py), **TRANSCONDUCTOR, kind="pfet", gate="top",
                 short=(1, 0.15, 1.9))
    m3d = mos_row(pen.at(149.2, py), **TRANSCONDUCTOR_DIODE, kind="pfet", gate="top")
    out_band_3 = band(pen, m3.strips[1::2], py + 0.24, py + 1.64)
    cuts(pen, "via2", out_band_3.left, out_band_3.bottom, out_band_3.right, out_band_3.top, 0.2, 0.2, 0.085)
    pen.rect("m3", out_band_p.right - 1.0, out_band_3.bottom - 0.06, 147.8, out_band_3.top + 0.05)
    vdd_band_3 = band(pen, m3.strips[0::2], py + 2.04, py + 3.25, west=vdd_ring.left - 0.03, east=148.6)
    pad(pen, vdd_ring.left + TAP / 2, (vdd_band_3.bottom + vdd_band_3.top) / 2)
    via_stack(pen, 148.1, vdd_band_3.bottom, 148.6, vdd_band_3.top, "m1", "m2")
    pen.rect("m1", 148.1, vdd_ring.bottom, 148.6, vdd_band_3.top)
    diode(pen, m3d.strips[1], m3d.gates["top"])
    pen.rect("m1", m3d.strips[0].left, vdd_ring.bottom, m3d.strips[0].right, m3d.strips[0].bottom + 0.1)

    # draw RL from OUT down to LN
    rl = res_bar(pen.at(132.0, 99.9), WIDE_W, 2.0)
    pen.rect("m1", 130.9, rl[1].bottom + 0.3, 131.5, out_band_n.top - 0.1)
    cuts(pen, "via1", 130.9, out_band_n.bottom + 0.2, 131.5, out_band_n.top - 0.1, 0.15, 0.17, 0.1)
    pen.rect("m1", 131.5, rl[1].bottom + 0.3, rl[1].left + 0.2, rl[1].top - 0.3)

    # draw RF from G2N to OUT and RFp from G2P to VSS
    _, rf_g2n, rf_out = res_series(pen, 110.6, 97.8, RES_W, 17.2, 5, PITCH, horizontal=True)
    _, rfp_g2p, rfp_vss = res_series(pen, 110.6, 97.8 - 5 * PITCH, RES_W, 17.2, 5, PITCH, horizontal=True)
    pen.rect("m1", 130.9, rf_out.bottom, 131.5, rl[1].bottom + 0.3)
    pen.rect("m1", rf_out.right - 0.2, rf_out.bottom, 131.5, rf_out.top)

    # wire G2N: Ccn bottom plate, RF, RT and the M2n gate bar
    g2n_x = 105.0
    skirt = ccn_skirt["east"]
    pen.rect("m3", skirt.right - 0.1, 51.2, g2n_x + 0.4, 52.2)
    via_stack(pen, g2n_x - 0.4, 51.2, g2n_x + 0.4, 52.2, "m2", "m3")
    vline(pen, "m2", g2n_x, 51.2, 119.9)
    gate = m2n.gates["bottom"]
    bar_pad(pen, gate, gate.left + 0.2)
    pen.rect("m2", g2n_x - 0.3, gate.top - 0.4, gate.left + 0.4, gate.top)
    pad(pen, rf_g2n.left + 0.5, rf_g2n.center().y)
    hline(pen, "m2", g2n_x - 0.3, rf_g2n.left + 0.7, rf_g2n.center().y)

    # wire G2P: Ccp bottom plate, RFp and the M2p gate bar
    skirt = ccp_skirt["east"]
    gate = m2p.gates["top"]
    pen.rect("m3", skirt.right - 0.1, 103.0, 106.9, 103.8)
    pen.rect("m3", 106.3, 103.0, 106.9, gate.bottom + 0.4)
    via_stack(pen, gate.left, gate.bottom, gate.left + 0.4, gate.bottom + 0.4, "m1", "m3")
    pen.rect("m3", 106.3, gate.bottom, gate.left + 0.4, gate.bottom + 0.4)
    head = rfp_g2p
    via_stack(pen, head.left + 0.3, head.bottom + 0.2, head.left + 1.3, head.top - 0.2, "m1", "m3")
    pen.rect("m3", skirt.right - 0.1, head.bottom + 0.2, head.left + 1.3, head.top - 0.2)
    pen.rect("m1", rfp_vss.right - 0.2, rfp_vss.bottom, 139.0, rfp_vss.top)

    # draw RT from TOP to G2N and R3b from IB_M3 to G3, north of M2p
    _, rt_top, rt_g2n = res_series(pen, 109.0, 121.0, RES_W, 27.5, 4, PITCH)
    _, r3b_g3, r3b_ib = res_series(pen, 120.5, 121.0, RES_W, 21.5, 4, PITCH)
    pen.rect("m1", rt_top.left + 0.25, top_ring.top - TAP, rt_top.right - 0.25, rt_top.bottom + 0.1)
    pad(pen, rt_g2n.center().x, 119.6)
    hline(pen, "m2", g2n_x - 0.3, rt_g2n.center().x + 0.2, 119.6)

    # draw Ck over the foot of RT, its top plate on the end of the G2N riser
    # Ck sits on the riser to add almost no wire to G2N, and TOP's metal 4 plate is cut back round it.
    ck_top, _, ck_capm, ck_skirt = draw_mim(pen, 105.2, 121.3, RIPPLE_MIM, ["east"])
    via_stack(pen, g2n_x - 0.3, 118.9, g2n_x + 0.3, 119.9, "m2", "m4")
    pen.rect("m4", g2n_x - 0.3, 118.9, g2n_x + 0.3, ck_top.bottom + 0.5)
    pen.rect("m4", g2n_x - 0.3, ck_top.bottom, ck_top.left + 0.5, ck_top.bottom + 0.5)

    # wire G3: Cc3 bottom plate, R3b and the M3 gate bar
    skirt = cc3_skirt["east"]
    gate = m3.gates["top"]
    g3_x = gate.left + 0.3
    pen.rect("m3", skirt.right - 0.1, 117.0, g3_x + 0.3, 117.8)
    via_stack(pen, g3_x - 0.2, gate.bottom, g3_x + 0.2, gate.bottom + 0.4, "m1", "m3")
    pen.rect("m3", g3_x - 0.3, gate.bottom, g3_x + 0.3, 117.8)
    via_stack(pen, r3b_g3.left + 0.05, 119.0, r3b_g3.right - 0.05, 120.0, "m1", "m3")
    pen.rect("m3", r3b_g3.left + 0.05, 117.0, r3b_g3.right - 0.05, 120.0)

    # wire IB_M3: R3b and the M3d diode
    gate = m3d.gates["top"]
    pad(pen, r3b_ib.center().x, 119.6)
    hline(pen, "m2", r3b_ib.center().x - 0.2, 150.9, 119.6)
    vline(pen, "m2", 150.6, gate.bottom, 119.9)
    via_stack(pen, gate.left, gate.bottom, gate.left + 0.4, gate.bottom + 0.4, "m1", "m2")
    pen.rect("m2", gate.left, gate.bottom, 150.9, gate.bottom + 0.4)
    label(pen, "m2", 150.6, 116.0, "IB_M3")

    # draw the supply M2s in two halves with M2sd between them and n-tap stripes either side of it
    print("draw M2s, M2sd, CG2S and Rg2s")
    sy2 = 122.0
    m2s = mos_row(pen.at(133.8, sy2), **SUPPLY, kind="pfet", gate="both")
    left_tap = m2s.diff.right + SIDE_TAP
    sd_x = left_tap + TAP_WIDTH + SIDE_TAP
    m2sd = mos_row(pen.at(sd_x, sy2), **SUPPLY_DIODE, kind="pfet", gate="top")
    right_tap = m2sd.diff.right + SIDE_TAP
    m2s2 = mos_row(pen.at(right_tap + TAP_WIDTH + SIDE_TAP, sy2), **SUPPLY, kind="pfet", gate="both")
    east_tap = m2s2.diff.right + SIDE_TAP
    taps = [tap_stripe(pen, x, sy2, x + TAP_WIDTH, sy2 + SUPPLY["w"], kind="n")
            for x in (left_tap, right_tap, east_tap)]
    rg2s = res_bar(pen.at(180.3, 124.0), RES_W, 21.5)
    _, cg2s_plate, cg2s_gates = mos_cap(pen.at(133.8, 162.0), **GATE_BYPASS, kind="pfet", segments=2)

    # join G2S: every gate bar of M2s and CG2S, and Rg2s
    for side in ("bottom", "top"):
        one, other = m2s.gates[side], m2s2.gates[side]
        pen.rect("m1", one.right - 0.2, one.bottom, other.left + 0.2, one.top)
    pen.rect("m1", m2s.gates["top"].left, m2s.gates["top"].bottom, m2s2.gates["top"].right, cg2s_gates["bottom"].top)
    west = pen.rect("m1", 132.9, m2s.gates["bottom"].bottom, 133.3, cg2s_gates["top"].top)
    for gate in [m2s.gates["bottom"], m2s.gates["top"], cg2s_gates["bottom"], cg2s_gates["top"]]:
        pen.rect("m1", west.left, gate.bottom, gate.left + 0.2, gate.top)
    east = pen.rect("m1", east_tap + TAP_WIDTH + 0.4, m2s2.gates["bottom"].bottom, east_tap + TAP_WIDTH + 0.8,
                    m2s2.gates["top"].top)
    for gate in (m2s2.gates["bottom"], m2s2.gates["top"]):
        pen.rect("m1", gate.right - 0.2, gate.bottom, east.right, gate.top)
    pen.rect("m1", east.left, rg2s[0].bottom + 0.2, rg2s[0].left + 0.3, rg2s[0].top - 0.2)

    # collect TOP from the M2s drains, up to the metal 4 plate that joins M2p and CP
    for row in (m2s, m2s2):
        area = band(pen, row.strips[1::2], sy2 + 0.3, sy2 + 18.0)
        pen.rect("m3", area.left, area.bottom, area.right, area.top)
        via_field(pen, "via2", area, 0.8)
        via_field(pen, "via3", area, 0.8)
    # Cross the G3 wire only once, at M2p's east end, to keep TOP's plate off G3, M3 and Ck.
    pen.rect("m4", ix, top_m3.bottom, m2p.diff.right, top_m3.top + 0.7)
    pen.rect("m4", m2p.diff.right - 4.0, top_m3.top + 0.7, m2p.diff.right, 120.6)
    pen.rect("m4", ck_capm.right + 1.0, 120.6, 209.4, sy2 + 18.0)
    via_field(pen, "via3", db.DBox(ix, top_m3.bottom, m2p.diff.right, top_m3.top), 0.6)

    # collect VDD from the M2s and M2sd sources, the n-tap stripes and the CG2S plate
    vdd_bands = [band(pen, row.strips[0::2], sy2 + 19.0, sy2 + 37.4) for row in (m2s, m2s2)]
    pen.rect("m2", vdd_bands[0].right, sy2 + 20.0, vdd_bands[1].left, sy2 + 37.4)
    for tap in taps[:2]:
        strip_vias(pen, tap, sy2 + 20.2, sy2 + 37.2)
    strip_vias(pen, taps[2], sy2 + 20.2, sy2 + 37.2)
    pen.rect("m2", vdd_bands[1].right, sy2 + 20.2, taps[2].right + 0.03, sy2 + 37.2)
    source = m2sd.strips[0]
    strip_vias(pen, source, sy2 + 8.0, sy2 + 18.0)
    pen.rect("m2", source.left - 0.03, sy2 + 8.0, source.right + 0.03, sy2 + 20.5)
    pen.rect("m2", vdd_ring.left - 0.03, sy2 + 19.0, vdd_bands[0].left, sy2 + 37.4)
    pad(pen, vdd_ring.left + TAP / 2, sy2 + 28.0)
    for x in (140.0, 150.0, 165.0, 175.0):
        pen.rect("m2", x, sy2 + 37.0, x + 1.0, cg2s_plate.bottom + 1.0)
    for x in (140.0, 160.0, 180.0):
        pen.rect("m2", x, cg2s_plate.top - 1.0, x + 1.0, vdd_ring.top)

    # take VDD from the ring's west side to Ck's bottom plate
    ck_y = ck_capm.center().y
    hline(pen, "m3", ck_skirt["east"].left, vdd_ring.left + 0.3, ck_y, width=1.0)
    pad(pen, vdd_ring.left + TAP / 2, ck_y, "m1", "m3")

    # wire IB_INV: the M2sd diode, over the VDD band to Rg2s
    diode(pen, m2sd.strips[1], m2sd.gates["top"])
    gate = m2sd.gates["top"]
    ib_x = gate.right - 0.2
    via_stack(pen, ib_x - 0.2, gate.bottom, ib_x + 0.2, gate.bottom + 0.4, "m1", "m3")
    pen.rect("m3", ib_x - 0.3, gate.bottom, ib_x + 0.3, 161.0)
    pen.rect("m3", ib_x - 0.3, 160.3, 181.4, 161.0)
    head = rg2s[1]
    via_stack(pen, head.left + 0.05, head.top - 1.0, head.right - 0.05, head.top - 0.1, "m1", "m3")
    pen.rect("m3", head.left + 0.05, head.top - 1.0, 181.4, 161.0)
    label(pen, "m3", 181.0, 155.0, "IB_INV")

    # draw CL under CLm, east of RL, and CP under CPm, east of M2s
    print("draw CL, CLm, CP and CPm")
    cl = decoupling_bank(pen, 140.2, 2.7, "lvt")
    cp = decoupling_bank(pen, 190.54, 109.66, "")

    # wire LN: RL to the CL gate strap
    head = rl[0]
    cuts(pen, "via1", head.left + 0.5, 98.3, head.right - 0.5, 99.5, 0.15, 0.17, 0.085)
    pen.rect("m2", head.left + 0.4, 98.3, cl["straps"][0].right, 99.5)
    cuts(pen, "via1", cl["straps"][0].left, 98.3, cl["straps"][0].right, 99.5, 0.15, 0.17, 0.085)

    # join the CL and CP bottom plates, and CL's to the south strap
    north, south = cl["skirts"]["north"], cp["skirts"]["south"]
    pen.rect("m3", south.left + 1.0, north.top, north.right - 1.0, south.bottom)
    skirt = cl["skirts"]["south"]
    pen.rect("m3", skirt.left, 0.0, skirt.right, skirt.bottom)

    # fill the p+ implant between the CL ring and the outer ring, and tie the two together
    ring = cl["ring"]
    pen.rect("psdm", ring.left - 0.125, vss_ring.bottom + TAP, ring.right + 0.125, ring.bottom)
    pen.rect("psdm", ring.right, vss_ring.bottom + TAP, vss_ring.right - TAP, ring.top + 0.125)
    for x in (140.2 + 8.0, 140.2 + DECOUPLING_WIDTH / 2, 140.2 + DECOUPLING_WIDTH - 8.0):
        for level in ("m1", "m2"):
            pen.rect(level, x - 0.25, vss_ring.bottom, x + 0.25, ring.bottom + 0.3)
    for x in (150.0, 200.0, 250.0):
        pen.rect("m1", x, vss_ring.bottom, x + 1.0, ring.bottom + 0.1)

    # run the supply straps
    print("draw the VSS and VDD straps")
    east_x = cp["ring"].right - TAP
    strap(pen, -4.0, -5.0, east_x + 5.0, vss_ring.bottom + TAP)
    strap(pen, east_x, vss_ring.bottom + TAP, east_x + 5.0, cp["ring"].top)
    skirt = cp["skirts"]["east"]
    for y in (140.0, 170.0, 200.0):
        pen.rect("m3", skirt.left, y, east_x + 0.5, y + 8.0)
    strap(pen, -4.0, vdd_ring.top - TAP, vdd_ring.right + 0.18, 219.0)
    label(pen, "m4", 20.0, -2.5, "VSS")
    label(pen, "m4", 20.0, 216.0, "VDD")

    return layout, cell, pen


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: arona_core.py [output GDS]")
    out = sys.argv[1] if len(sys.argv) > 1 else OUT
    layout, cell, pen = build()
    cell.shapes(pen.layer("boundary")).insert(cell.dbbox())
    devices.write(layout, out)


if __name__ == "__main__":
    main()
