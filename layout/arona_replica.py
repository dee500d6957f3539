#!/usr/bin/env python3
# ARONA input-stage replica layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import (band, diode, label, mos_cap, mos_row, pad, res_series, row_width, strip_vias,  # noqa: E402
                     tap_ring, via_stack, well_ring)

OUT = "build/gds/arona_replica.gds"

# Device sizes, as in the schematic; the matched devices have a tied dummy finger on each side
INPUT = {"w": 3.0, "l": 0.15, "nf": 3}           # XM1r, one finger of M1
CASCODE = {"w": 2.0, "l": 0.15, "nf": 3}         # XM1cr, one finger of M1c
STACK = {"w": 1.0, "l": 0.15, "nf": 1}           # XMb1
SINK = {"w": 3.0, "l": 0.3, "nf": 3}             # XMs and XMsd, one finger of Ms
INVERTER_N = {"w": 0.5, "l": 0.15, "nf": 1}      # XMin
FILTER = {"w": 10.0, "l": 4.0, "nf": 2}          # XCG1, XCGC, XCGS
MIRROR_L = 1.0                                   # XMtd, XMt1, XMt2, XMt3 units
UNIT_W = {"td": 6.0, "t1": 6.0, "t2": 6.28, "t3": 6.0, "dummy": 6.0}
SWITCH = {"w": 2.0, "l": 0.15, "nf": 1}          # XMs1, XMd1, XMs2, XMd2
INVERTER_P = {"w": 1.0, "l": 0.15, "nf": 1}      # XMip
RES_W = 1.41
PITCH = RES_W + 1.3

# Mirror units from west to east: XMt1, XMt2 and XMtd interleaved about the middle, XMt3 at both ends
UNITS = ["dummy", "t3", "t1", "t2", "td", "t1", "t2", "td", "td", "t2", "t1", "td", "t2", "t1", "t3", "dummy"]

# Floorplan
TAP = 0.17
BANK_Y = 34.0           # bottom of the resistor bodies
TRACK_Y = 20.6          # lowest metal 3 track above the devices
TRACK_PITCH = 0.8
UNIT_PITCH = 2.0
MIRROR_X, MIRROR_Y = 40.0, 2.0
WIRE = 0.4


def hline(pen, layer, x0, x1, y, width=WIRE):
    return devices.hline(pen, layer, x0, x1, y, width)


def vline(pen, layer, x, y0, y1, width=WIRE):
    return devices.vline(pen, layer, x, y0, y1, width)


def track(index):
    return TRACK_Y + index * TRACK_PITCH


def riser(pen, x, y0, index):
    """Metal 2 from a device up to its metal 3 track, with the via at the track."""
    y = track(index)
    vline(pen, "m2", x, y0, y + WIRE / 2)
    via_stack(pen, x - 0.2, y - 0.2, x + 0.2, y + 0.2, "m2", "m3")


def drop(pen, head, index):
    """Metal 2 from a metal 3 track up to a resistor head above it, with via 1 into the head."""
    x = head.center().x
    y = track(index)
    via_stack(pen, x - 0.2, y - 0.2, x + 0.2, y + 0.2, "m2", "m3")
    vline(pen, "m2", x, y - WIRE / 2, head.top - 0.1)
    pad(pen, x, head.center().y)


def gate_pad(pen, row, x=None):
    """A via stack from a row's top gate bar up to metal 2; returns its box."""
    gate = row.gates["top"]
    x = gate.left + 0.2 if x is None else x
    return via_stack(pen, x - 0.2, gate.bottom, x + 0.2, gate.bottom + 0.4, "m1", "m2")


def strip_pad(pen, strip, y0, y1):
    """Via 1 on a strip between two heights, with metal 2 over it; returns the metal 2 box."""
    return strip_vias(pen, strip, y0, y1)


def build():
    layout, cell, pen = devices.new_cell("arona_replica")

    # draw the gate filters XCGC, XCG1 and XCGS
    print("draw the filters, XM1r, XM1cr, XMb1, XMs, XMsd and XMin")
    caps = [mos_cap(pen.at(2.0 + index * 11.0, 2.0), **FILTER, segments=1) for index in range(3)]
    cgc, cg1, cgs = caps

    # draw the replica column, the sink and its diode, all gate bars on one line
    cascode = mos_row(pen.at(2.0, 16.5), **CASCODE, vt="lvt", gate="top", dummy="both")
    column = mos_row(pen.at(5.0, 15.5), **INPUT, vt="lvt", gate="top", dummy="both")
    stack = mos_row(pen.at(8.5, 17.5), **STACK, vt="lvt", gate="top")
    sink = mos_row(pen.at(11.5, 15.5), **SINK, vt="lvt", gate="top", dummy="both")
    sink_diode = mos_row(pen.at(15.5, 15.5), **SINK, vt="lvt", gate="top", dummy="both")
    inverter_n = mos_row(pen.at(23.5, 15.5), **INVERTER_N, gate="bottom")
    nmos_ring, _ = tap_ring(pen, 0.5, 0.5, 35.0, 19.9)

    # tie the filters' plates and XMin's source to the ring
    for _, plate, _ in caps:
        pen.rect("m2", plate.left + 1.0, 0.5, plate.left + 3.0, plate.bottom + 1.0)
        pad(pen, plate.left + 2.0, 0.5 + TAP / 2)
    vss_strip = inverter_n.strips[1]
    pen.rect("m1", vss_strip.left, vss_strip.bottom, vss_strip.right, 19.9)

    # draw the test-current mirror, one finger a unit, and the steering switches, in one n-well on VDD
    print("draw the test-current mirror and its switches")
    units = [mos_row(pen.at(MIRROR_X + index * UNIT_PITCH, MIRROR_Y), UNIT_W[name], MIRROR_L, 1, kind="pfet",
                     gate="top") for index, name in enumerate(UNITS)]
    switches = [mos_row(pen.at(MIRROR_X + 1.0 + index * 3.0, 12.5), **SWITCH, kind="pfet", gate="top")
                for index in range(4)]
    inverter_p = mos_row(pen.at(MIRROR_X + 13.0, 13.5), **INVERTER_P, kind="pfet", gate="bottom")
    pmos_ring, _ = well_ring(pen, 37.5, 0.5, MIRROR_X + len(UNITS) * UNIT_PITCH + 2.5, 19.9)
    pen.rect("psdm", MIRROR_X - 0.125, MIRROR_Y - 0.125, units[-1].diff.right + 0.125, MIRROR_Y + max(UNIT_W.values()) + 0.125)

    # draw the resistor bank: Rgc, Rcas, Rg1, R1r, Rb, Rs, Rsd, Rgs, Rvr and Rve, bodies from BANK_Y up
    print("draw the resistor bank")
    x = 1.0
    groups = {}
    for name, length, count, join in [("rgc", 20.88, 2, 1), ("rcas", 20.08, 4, 1), ("rg1", 20.88, 2, 1),
                                      ("r1r", 16.18, 3, 0), ("rb", 23.92, 8, 1), ("rs", 25.8, 1, 1),
                                      ("rsd", 25.8, 1, 1), ("rgs", 20.58, 4, 1), ("rvr", 3.3, 1, 1),
                                      ("rve", 3.3, 1, 1)]:
        if count == 1:
            heads = devices.res_bar(pen.at(x, BANK_Y), RES_W, length)
            groups[name] = (heads[0], heads[1])
        else:
            _, first, last = res_series(pen, x, BANK_Y, RES_W, length, count, PITCH, first_join=join)
            groups[name] = (first, last)
        x += count * PITCH
    bank_east = x - 1.3

    # join the heads that meet between groups: IB_REP (Rgc, Rcas) and G1BR (Rcas, Rg1)
    for one, other in ((groups["rgc"][1], groups["rcas"][0]), (groups["rcas"][1], groups["rg1"][0])):
        pen.rect("m1", one.left, one.bottom, other.right, one.bottom + 0.6)

    # wire the diodes and the dummies' ties
    print("wire the replica")
    diode(pen, stack.strips[0], stack.gates["top"])
    diode(pen, sink_diode.strips[1], sink_diode.gates["top"])

    # wire D1R: XM1r drain to XM1cr source, on metal 2 over XM1r's source
    strip_pad(pen, cascode.strips[1], 16.9, 17.3)
    strip_pad(pen, column.strips[2], 16.9, 17.3)
    pen.rect("m2", cascode.strips[1].left, 16.9, column.strips[2].right, 17.3)

    # join each filter's two gate bars at its west end
    for _, _, gates in caps:
        bottom, top = gates["bottom"], gates["top"]
        west = bottom.left - 0.8
        pen.rect("m1", west, bottom.bottom, bottom.left + 0.3, bottom.top)
        pen.rect("m1", west, top.bottom, top.left + 0.3, top.top)
        pen.rect("m1", west, bottom.bottom, west + 0.4, top.top)

    # collect XR on metal 2: XM1r source and XMs drain, then up to its track
    xr_left = strip_pad(pen, column.strips[1], 15.6, 16.0)
    xr_right = strip_pad(pen, sink.strips[1], 15.6, 16.0)
    pen.rect("m2", xr_left.left, 15.6, xr_right.right, 16.0)
    riser(pen, 10.5, 15.6, 9)

    # take the NMOS nets up to their tracks
    gcr_x = groups["rgc"][0].center().x
    cgc_gate = cgc[2]["top"]
    pen.rect("m1", gcr_x - 0.2, cgc_gate.bottom, cgc_gate.left + 0.3, cgc_gate.top)
    via_stack(pen, gcr_x - 0.2, cgc_gate.bottom, gcr_x + 0.2, cgc_gate.bottom + 0.45, "m1", "m2")
    # GCR runs straight up from XCGC to its head, under every track
    head = groups["rgc"][0]
    vline(pen, "m2", gcr_x, cgc_gate.bottom, head.top - 0.1)
    pad(pen, gcr_x, head.center().y)
    gate = cascode.gates["top"]
    pen.rect("m1", gcr_x - 0.2, gate.bottom, gate.left + 0.1, gate.top)
    via_stack(pen, gcr_x - 0.2, gate.bottom, gcr_x + 0.2, gate.bottom + 0.4, "m1", "m2")
    strip_pad(pen, cascode.strips[2], 17.8, 18.3)
    riser(pen, cascode.strips[2].center().x, 17.8, 4)
    gate_pad(pen, column, column.gates["top"].right - 0.2)
    riser(pen, column.gates["top"].right - 0.2, column.gates["top"].bottom, 1)
    cg1_gate = cg1[2]["top"]
    g1r_x = groups["rg1"][1].center().x
    via_stack(pen, g1r_x - 0.2, cg1_gate.bottom, g1r_x + 0.2, cg1_gate.bottom + 0.45, "m1", "m2")
    riser(pen, g1r_x, cg1_gate.bottom, 1)
    strip_pad(pen, stack.strips[0], 17.75, 18.25)
    riser(pen, stack.strips[0].center().x, 17.75, 2)
    xbr = stack.strips[1]
    xbr_x = xbr.right + 0.5
    pen.rect("m1", xbr.left, 17.7, xbr_x + 0.2, 18.1)
    via_stack(pen, xbr_x - 0.2, 17.7, xbr_x + 0.2, 18.1, "m1", "m2")
    riser(pen, xbr_x, 17.7, 3)
    gate = sink.gates["top"]
    gsr_x = 11.1
    pen.rect("m1", gsr_x - 0.2, gate.bottom, gate.left + 0.1, gate.top)
    via_stack(pen, gsr_x - 0.2, gate.bottom, gsr_x + 0.2, gate.bottom + 0.4, "m1", "m2")
    riser(pen, gsr_x, gate.bottom, 5)
    cgs_gate = cgs[2]["top"]
    via_stack(pen, 29.8, cgs_gate.bottom, 30.2, cgs_gate.bottom + 0.45, "m1", "m2")
    riser(pen, 30.0, cgs_gate.bottom, 5)
    strip_pad(pen, sink.strips[2], 17.8, 18.3)
    riser(pen, sink.strips[2].center().x, 17.8, 6)
    strip_pad(pen, sink_diode.strips[1], 17.8, 18.2)
    riser(pen, sink_diode.strips[1].center().x, 17.8, 8)
    strip_pad(pen, sink_diode.strips[2], 17.8, 18.3)
    riser(pen, sink_diode.strips[2].center().x, 17.8, 7)
    pad(pen, 33.0, 19.9 - TAP / 2)
    riser(pen, 33.0, 19.5, 11)

    # wire the mirror: drains on their bands, sources and dummies on VDD, one gate line
    print("wire the test-current mirror and its switches")
    bands = {"td": 2.55, "t1": 3.35, "t2": 4.15, "t3": 4.95}
    spans = {}
    for name, unit in zip(UNITS, units):
        source, drain = unit.strips
        strip_vias(pen, source, 5.7, 6.9)
        if name == "dummy":
            strip_vias(pen, drain, 5.7, 6.9)
            diode(pen, drain, unit.gates["top"])
            continue
        strip_vias(pen, drain, bands[name] - 0.25, bands[name] + 0.25)
        low, high = spans.get(name, (drain.left, drain.right))
        spans[name] = (min(low, drain.left), max(high, drain.right))
    vdd_band = pen.rect("m2", pmos_ring.left, 5.7, units[-1].strips[1].right + 0.03, 6.9)
    pad(pen, pmos_ring.left + TAP / 2, 6.3)
    active = units[1:-1]
    line_y = max(unit.gates["top"].bottom for unit in active)
    gate_line = pen.rect("m1", active[0].gates["top"].left, line_y, active[-1].gates["top"].right, line_y + 0.3)
    for unit in active:
        gate = unit.gates["top"]
        pen.rect("m1", gate.left, gate.bottom, gate.right, gate_line.top)
    for name, (low, high) in spans.items():
        west = MIRROR_X + 2.8 if name == "t1" else low - 0.03
        hline(pen, "m2", west, high + 0.03, bands[name], 0.5)

    # tie the ITEST diode: gate line down to the drains' band, and out on the south edge
    itest_x = MIRROR_X + 7 * UNIT_PITCH + 1.8
    via_stack(pen, itest_x - 0.2, gate_line.bottom, itest_x + 0.2, gate_line.bottom + 0.4, "m1", "m3")
    vline(pen, "m3", itest_x, bands["td"] - 0.2, gate_line.bottom + 0.4)
    via_stack(pen, itest_x - 0.2, bands["td"] - 0.2, itest_x + 0.2, bands["td"] + 0.2, "m2", "m3")
    vline(pen, "m2", itest_x, 0.0, bands["td"])
    label(pen, "m2", itest_x, 0.2, "ITEST")

    # wire the switches: XMs1 [XR | T1], XMd1 [T1 | VSS], XMd2 [VSS | T2], XMs2 [T2 | REXT]
    ms1, md1, md2, ms2 = switches
    for first, second, net in ((ms1.strips[1], md1.strips[0], "t1"), (md1.strips[1], md2.strips[0], "vss"),
                               (md2.strips[1], ms2.strips[0], "t2")):
        for strip in (first, second):
            pen.rect("m1", strip.left, 11.7, strip.right, strip.bottom + 0.1)
        pen.rect("m1", first.left, 11.7, second.right, 12.1)
        centre = (first.right + second.left) / 2
        if net == "vss":
            via_stack(pen, centre - 0.3, 11.6, centre + 0.3, 12.2, "m1", "m2")
            riser(pen, centre, 11.6, 11)
        else:
            via_stack(pen, centre - 0.3, 11.6, centre + 0.3, 12.2, "m1", "m3")
            vline(pen, "m3", centre, bands[net] - 0.2, 12.2, 0.6)
            via_stack(pen, centre - 0.3, bands[net] - 0.25, centre + 0.3, bands[net] + 0.25, "m2", "m3")
    strip_pad(pen, ms1.strips[0], 12.7, 14.3)
    riser(pen, ms1.strips[0].center().x, 12.7, 9)
    strip_pad(pen, ms2.strips[1], 12.7, 14.3)
    riser(pen, ms2.strips[1].center().x, 12.7, 10)

    # wire TEST and TESTB on metal 3 across both rings, to the switch gates and the inverter
    test_y, testb_y = 17.6, 18.5
    hline(pen, "m3", 23.0, inverter_p.diff.right + 0.5, test_y)
    hline(pen, "m3", 23.0, inverter_p.diff.right + 0.5, testb_y)
    for switch, y in ((ms1, testb_y), (md1, test_y), (md2, test_y), (ms2, testb_y)):
        gate = switch.gates["top"]
        pen.rect("m1", gate.left - 0.7, gate.bottom, gate.left + 0.1, gate.top)
        via_stack(pen, gate.left - 0.7, gate.bottom, gate.left - 0.3, gate.bottom + 0.4, "m1", "m2")
        vline(pen, "m2", gate.left - 0.5, gate.bottom, y + 0.2)
        via_stack(pen, gate.left - 0.7, y - 0.2, gate.left - 0.3, y + 0.2, "m2", "m3")
    for inverter, vss_or_vdd in ((inverter_n, "vss"), (inverter_p, "vdd")):
        gate = inverter.gates["bottom"]
        pen.rect("m1", gate.left - 0.7, gate.bottom, gate.left + 0.1, gate.top)
        via_stack(pen, gate.left - 0.7, gate.top - 0.4, gate.left - 0.3, gate.top, "m1", "m2")
        vline(pen, "m2", gate.left - 0.5, gate.top - 0.4, test_y + 0.2)
        via_stack(pen, gate.left - 0.7, test_y - 0.2, gate.left - 0.3, test_y + 0.2, "m2", "m3")
    testb_n = inverter_n.strips[0]
    pen.rect("m1", testb_n.left, testb_n.bottom, testb_n.right, testb_y + 0.2)
    via_stack(pen, testb_n.left - 0.07, testb_y - 0.2, testb_n.right + 0.07, testb_y + 0.2, "m1", "m3")
    testb_p = inverter_p.strips[1]
    pen.rect("m1", testb_p.left, testb_p.bottom, testb_p.right, testb_y + 0.2)
    via_stack(pen, testb_p.left - 0.07, testb_y - 0.2, testb_p.right + 0.07, testb_y + 0.2, "m1", "m3")
    vdd_p = inverter_p.strips[0]
    pen.rect("m1", vdd_p.left, vdd_p.bottom, vdd_p.right, 16.5)
    strip_vias(pen, vdd_p, 15.9, 16.5)
    hline(pen, "m2", vdd_p.left - 0.03, pmos_ring.right, 16.2, 0.6)
    pad(pen, pmos_ring.right - TAP / 2, 16.2)
    test_x = 38.6
    via_stack(pen, test_x - 0.2, test_y - 0.2, test_x + 0.2, test_y + 0.2, "m2", "m3")
    vline(pen, "m3", test_x, 0.0, test_y + 0.2)
    label(pen, "m3", test_x, 0.2, "TEST")

    # take IDAC_REP from the XMt3 band up to its track on metal 3
    idac_x = units[-2].strips[1].center().x
    via_stack(pen, idac_x - 0.2, bands["t3"] - 0.2, idac_x + 0.2, bands["t3"] + 0.2, "m2", "m3")
    vline(pen, "m3", idac_x, bands["t3"] - 0.2, track(8) + 0.2)

    # run the tracks between the devices and the resistor bank, and drop them to the heads
    print("wire the resistor bank")
    ends = {
        1: (column.gates["top"].right - 0.4, g1r_x),
        2: (stack.strips[0].center().x, groups["rg1"][0].center().x),
        3: (xbr_x, groups["rb"][0].center().x),
        4: (cascode.strips[2].center().x, groups["r1r"][1].center().x),
        5: (gsr_x, groups["rgs"][1].center().x),
        6: (sink.strips[2].center().x, groups["rs"][0].center().x),
        7: (sink_diode.strips[2].center().x, groups["rsd"][0].center().x),
        8: (-1.0, idac_x), 9: (10.3, groups["rvr"][0].center().x), 10: (ms2.strips[1].center().x, bank_east + 3.5),
        11: (33.0, groups["rb"][1].center().x),
    }
    for index, (west, east) in ends.items():
        hline(pen, "m3", west - 0.2, east + 0.2, track(index))
    for index, head in ((1, groups["rg1"][1]), (2, groups["rg1"][0]), (3, groups["rb"][0]),
                        (4, groups["r1r"][1]), (5, groups["rgs"][1]), (6, groups["rs"][0]), (7, groups["rsd"][0]),
                        (8, groups["rgs"][0]), (9, groups["rvr"][0]), (10, groups["rve"][0]), (11, groups["rb"][1])):
        drop(pen, head, index)
    label(pen, "m3", -0.8, track(8), "IDAC_REP")
    label(pen, "m3", bank_east + 3.3, track(10), "REXT")

    # take IB_REP west from the joined heads on metal 3
    head = groups["rcas"][0]
    via_stack(pen, head.left + 0.3, head.bottom + 0.3, head.left + 1.1, head.bottom + 1.1, "m1", "m3")
    pen.rect("m3", -1.0, head.bottom + 0.3, head.left + 1.1, head.bottom + 1.1)
    label(pen, "m3", -0.8, head.bottom + 0.7, "IB_REP")

    # take VREP and VEXT east from the sense resistors' far heads on metal 3
    for name, y, text in (("rvr", 37.8, "VREP"), ("rve", 38.8, "VEXT")):
        head = groups[name][1]
        via_stack(pen, head.left + 0.3, y - 0.2, head.right - 0.3, y + 0.2, "m1", "m3")
        hline(pen, "m3", head.left + 0.3, bank_east + 3.5, y)
        label(pen, "m3", bank_east + 3.3, y, text)

    # join VDD (R1r) and VSS (Rs, Rsd) along the north edge, down to the rings at the east and west sides
    top = max(groups["rs"][1].top, groups["rsd"][1].top)
    vdd_y, vss_y = top + 1.0, top + 2.2
    for head, y in ((groups["r1r"][0], vdd_y), (groups["rs"][1], vss_y), (groups["rsd"][1], vss_y)):
        x = head.center().x
        pad(pen, x, head.center().y)
        vline(pen, "m2", x, head.center().y, y + 0.3)
        via_stack(pen, x - 0.3, y - 0.3, x + 0.3, y + 0.3, "m2", "m3")
    vdd_x, vss_x = pmos_ring.right - 1.0, -0.5
    hline(pen, "m3", groups["r1r"][0].center().x - 0.3, vdd_x + 0.3, vdd_y, 0.6)
    hline(pen, "m3", vss_x - 0.3, groups["rsd"][1].center().x + 0.3, vss_y, 0.6)
    for x, y, ring_y in ((vdd_x, vdd_y, pmos_ring.top), (vss_x, vss_y, nmos_ring.top)):
        via_stack(pen, x - 0.3, y - 0.3, x + 0.3, y + 0.3, "m2", "m3")
        vline(pen, "m2", x, ring_y - 0.4, y + 0.3, 0.6)
    pen.rect("m1", vss_x - 0.3, nmos_ring.top - 0.4, nmos_ring.left + TAP, nmos_ring.top)
    pad(pen, vss_x, nmos_ring.top - 0.2)
    pad(pen, vdd_x, pmos_ring.top - TAP / 2)
    label(pen, "m3", 10.0, vss_y, "VSS")
    label(pen, "m3", 60.0, vdd_y, "VDD")

    cell.shapes(pen.layer("boundary")).insert(cell.dbbox())
    return layout


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: arona_replica.py [output GDS]")
    out = sys.argv[1] if len(sys.argv) > 1 else OUT
    layout = build()
    devices.write(layout, out)


if __name__ == "__main__":
    main()
