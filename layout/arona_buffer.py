#!/usr/bin/env python3
# ARONA output buffer layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import (deep_nwell, diode, label, mim, mos_row, pad, res_bar, row_width,  # noqa: E402
                     strip_vias, tap_ring, via_stack)

OUT = "build/gds/arona_buffer.gds"

# Device sizes, as in the schematic
COUPLING = 40.0                                  # Ccb, w = l
FOLLOWER = {"w": 14.0, "l": 0.15, "nf": 20}      # Mf
SINK = {"w": 14.0, "l": 0.3, "nf": 20}           # Mk
MIRROR = {"w": 2.0, "l": 0.3, "nf": 1}           # Mkd, Mkc
COPY = {"w": 2.0, "l": 0.15, "nf": 1}            # Mfd
LOADS = {"w": 4.0, "l": 0.5, "nf": 2}            # Mpm and Mpd, sharing their VDD strip
FILTER = {"w": 25.0, "l": 4.0, "nf": 4}          # CGK
RES_W = 1.41
SEGMENT = 21.5                                   # Rfg and Rgk, four segments each
RB_L = 38.7

# Well and ring spacings
RING = 1.6        # deep n-well edge to a p-well hole
SIDE = 0.34       # n diffusion to its p-tap ring
END = 1.0         # n diffusion to its p-tap ring across a gate bar, room for a via pad
TAP = 0.17
HOLE = 0.13       # p-tap to the n-well edge
BAR_W = 0.4       # width of the metal 2 routes
CHANNEL = COUPLING + 2.0   # first metal 2 track between Ccb and the transistors


def hline(pen, layer, x0, x1, y, width=BAR_W):
    return devices.hline(pen, layer, x0, x1, y, width)


def vline(pen, layer, x, y0, y1, width=BAR_W):
    return devices.vline(pen, layer, x, y0, y1, width)


def build():
    layout, cell, pen = devices.new_cell("arona_buffer")

    # draw Ccb, top plate on IN
    print("draw Ccb")
    mim(pen.at(0.0, 0.0), COUPLING, COUPLING)
    # Keep the bottom plate at full width for 1.6 um before it narrows into a wire, so that
    # the wire stays 1.34 um from capm (capm.11).
    pen.rect("m3", COUPLING + 0.2, -0.2, COUPLING + 1.6, COUPLING + 0.2)
    pen.rect("m3", -0.2, -1.6, COUPLING + 0.2, -0.2)

    # place the deep n-well: copy hole, PMOS load bar, follower hole
    print("draw the deep n-well with Mfd, Mpd, Mpm and Mf")
    well_x0, well_y0 = CHANNEL + 3.0, 20.4
    copy_hole_w = row_width(**COPY) + 2 * (SIDE + TAP + HOLE)
    copy_hole_h = COPY["w"] + SIDE + END + 2 * (TAP + HOLE)
    load_w = row_width(**LOADS) + 1.0
    follower_hole_w = row_width(**FOLLOWER) + 2 * (SIDE + TAP + HOLE)
    follower_hole_h = FOLLOWER["w"] + 2 * (END + TAP + HOLE)
    hole_y0 = well_y0 + RING
    hole_y1 = hole_y0 + follower_hole_h
    copy_hole = db.DBox(well_x0 + RING, hole_y1 - copy_hole_h, well_x0 + RING + copy_hole_w, hole_y1)
    follower_hole = db.DBox(copy_hole.right + load_w, hole_y0, copy_hole.right + load_w + follower_hole_w, hole_y1)
    well_x1 = follower_hole.right + RING
    well_y1 = hole_y1 + RING
    well_outer, _ = deep_nwell(pen, well_x0, well_y0, well_x1, well_y1, [copy_hole, follower_hole])

    # draw the follower, p-well tapped to RFOUT
    fx = follower_hole.left + HOLE + TAP + SIDE
    fy = follower_hole.bottom + HOLE + TAP + END
    follower = mos_row(pen.at(fx, fy), **FOLLOWER, vt="lvt", gate="both")
    follower_ring, _ = tap_ring(pen, follower_hole.left + HOLE, follower_hole.bottom + HOLE,
                                follower_hole.right - HOLE, follower_hole.top - HOLE)

    # draw the follower copy, p-well tapped to RB
    bx = copy_hole.left + HOLE + TAP + SIDE
    by = copy_hole.bottom + HOLE + TAP + SIDE
    copy = mos_row(pen.at(bx, by), **COPY, vt="lvt", gate="top")
    copy_ring, _ = tap_ring(pen, copy_hole.left + HOLE, copy_hole.bottom + HOLE,
                            copy_hole.right - HOLE, copy_hole.top - HOLE)

    # draw the PMOS loads in the n-well bar: strip 0 FB (Mpm), 1 VDD, 2 PD (Mpd)
    px = copy_hole.right + 0.5
    py = hole_y1 - 0.3 - 0.5 - LOADS["w"] - 0.5
    loads = mos_row(pen.at(px, py), **LOADS, kind="pfet", gate="top")

    # draw the sink Mk, its mirror Mkd, the copy Mkc and CGK in one p+ ring
    print("draw Mk, Mkd, Mkc and CGK")
    sink_right = follower.diff.right
    sink_top = well_y0 - 0.4 - 0.6
    ky = sink_top - TAP - 0.5 - SINK["w"]
    kx = sink_right - row_width(**SINK)
    sink = mos_row(pen.at(kx, ky), **SINK, vt="lvt", gate="bottom")
    copy_sink = mos_row(pen.at(kx - 1.2 - row_width(**MIRROR), ky), **MIRROR, vt="lvt", gate="bottom")
    mirror = mos_row(pen.at(kx - 1.2 - row_width(**MIRROR) - 1.5 - row_width(**MIRROR), ky),
                     **MIRROR, vt="lvt", gate="top")
    cy = sink.gates["bottom"].bottom - 0.5 - 0.44 - FILTER["w"]
    cx = sink_right - row_width(**FILTER)
    filter_cap = mos_row(pen.at(cx, cy), **FILTER, gate="top")
    sink_ring, _ = tap_ring(pen, cx - 0.5 - TAP, cy - 0.5 - TAP, sink_right + 0.5 + TAP, sink_top)

    # draw the resistors as horizontal bars: Rfg (0 to 3), Rb (4), Rgk (5 to 8)
    # Rb runs east up to the routing channel, so its ring reaches the sink ring's west side, and Rb
    # starts 0.5 um further west to keep both heads at least 0.5 um from the taps (poly.9 asks 0.48 um).
    print("draw Rfg, Rb and Rgk")
    res_x = 2.5
    rb_start = res_x - 0.5
    res_top = -3.0
    pitch = RES_W + 1.3
    heads = []
    for index in range(9):
        x, length = (rb_start, RB_L) if index == 4 else (res_x, SEGMENT)
        y = res_top - RES_W - index * pitch
        heads.append(res_bar(pen.at(x, y + RES_W, rotation=270), RES_W, length))
    res_ring, _ = tap_ring(pen, res_x - 2.08 - 1.2, res_top - 8 * pitch - RES_W - 1.2,
                           sink_ring.left - 0.3, res_top + 1.0)
    pen.rect("psdm", res_ring.right, sink_ring.bottom - 0.125, sink_ring.left, res_ring.top + 0.125)
    rb_bottom = res_top - RES_W - 4 * pitch
    pen.rect("psdm", res_ring.left, rb_bottom - 0.11, res_ring.right, rb_bottom + RES_W + 0.11)

    def jumper(index, side):
        upper, lower = heads[index][side], heads[index + 1][side]
        pen.rect("m1", min(upper.left, lower.left), lower.bottom, max(upper.right, lower.right), upper.top)

    # join the segments in series, west head 0 and east head 1
    for index, side in [(0, 0), (1, 1), (2, 0), (5, 0), (6, 1), (7, 0)]:
        jumper(index, side)
    west_vss = heads[4][0]
    pen.rect("m1", res_ring.left, west_vss.bottom, west_vss.right, west_vss.top)

    # tie VSS: both rings, the filter strips
    print("wire")
    pen.rect("m1", res_ring.right - 0.2, sink_ring.bottom, sink_ring.left + 0.2, sink_ring.bottom + 0.6)
    for strip in filter_cap.strips:
        pen.rect("m1", strip.left, sink_ring.bottom + 0.1, strip.right, strip.bottom + 0.1)

    # take the follower drains to the n-tap ring (VDD) on metal 2
    band = (fy + FOLLOWER["w"] - 1.6, fy + FOLLOWER["w"] - 0.2)
    for strip in follower.strips[1::2]:
        strip_vias(pen, strip, *band)
    pen.rect("m2", follower.strips[1].left, band[0], well_outer.right + 0.1, band[1])
    via_stack(pen, well_outer.right - 0.37, band[0], well_outer.right + 0.1, band[1], "m1", "m2")

    # join follower sources, sink drains and the follower p-well on one metal 2 strap
    band = (fy + 0.2, fy + 1.6)
    for strip in follower.strips[0::2]:
        strip_vias(pen, strip, *band)
    pen.rect("m2", follower.strips[0].left - 0.03, band[0], follower.strips[-1].right + 0.03, band[1])
    sink_band = (ky + SINK["w"] - 1.6, ky + SINK["w"] - 0.2)
    for strip in sink.strips[1::2]:
        strip_vias(pen, strip, *sink_band)
    pen.rect("m2", sink.strips[1].left - 0.03, sink_band[0], sink.strips[-2].right + 0.03, sink_band[1])
    strap_left = follower.strips[2].left
    strap = pen.rect("m2", strap_left, sink_band[0], follower.strips[-1].right + 0.03, band[1])
    ring_y = follower_ring.bottom + TAP / 2
    for x in (strap.left + 1.0, strap.center().x, strap.right - 1.0):
        via_stack(pen, x - 0.3, ring_y - 0.2, x + 0.3, ring_y + 0.2, "m1", "m2")
    label(pen, "m2", strap.center().x, (well_outer.bottom + sink_top) / 2, "RFOUT")

    # take the sink, Mkd and Mkc sources to the VSS ring on metal 2
    band = (ky + 0.2, ky + 0.9)
    for strip in sink.strips[0::2] + [copy_sink.strips[0], mirror.strips[1]]:
        strip_vias(pen, strip, *band)
    pen.rect("m2", mirror.strips[1].left - 0.03, band[0], sink_ring.right + 0.03, band[1])
    via_stack(pen, sink_ring.right - 0.37, band[0], sink_ring.right + 0.03, band[1], "m1", "m2")

    # join the GK gate bars of Mk, Mkc and CGK on metal 1
    sink_gate = sink.gates["bottom"]
    filter_gate = filter_cap.gates["top"]
    pen.rect("m1", sink_gate.left, filter_gate.bottom, sink_gate.left + 0.6, sink_gate.top)
    copy_gate = copy_sink.gates["bottom"]
    pen.rect("m1", copy_gate.left, filter_gate.bottom, copy_gate.right, copy_gate.top)
    pen.rect("m1", copy_gate.left, copy_gate.bottom, sink_gate.left + 0.6, copy_gate.top)

    # take both follower gate bars up to metal 3 and west to the bottom plate (FG)
    fg_x = follower.gates["top"].left + 0.2
    top_pad = via_stack(pen, fg_x - 0.2, follower.gates["top"].bottom, fg_x + 0.2,
                        follower.gates["top"].bottom + 0.4, "m1", "m3")
    bottom_pad = via_stack(pen, fg_x - 0.2, follower.gates["bottom"].top - 0.4, fg_x + 0.2,
                           follower.gates["bottom"].top, "m1", "m3")
    pen.rect("m3", fg_x - 0.6, bottom_pad.bottom, fg_x + 0.2, top_pad.top)
    pen.rect("m3", COUPLING + 1.0, bottom_pad.bottom, fg_x + 0.2, bottom_pad.bottom + 2.0)

    # drop FG to Rfg (bar 0, east head) from the bottom plate
    head = heads[0][1]
    x = head.center().x
    via_stack(pen, x - 0.5, head.bottom + 0.1, x + 0.5, head.top - 0.1, "m1", "m3")
    pen.rect("m3", x - 0.5, head.bottom + 0.1, x + 0.5, -1.0)

    # wire FB: Rfg (bar 3, east head), Mfd drain and gate, Mpm drain
    diode(pen, copy.strips[1], copy.gates["top"])
    fb_y = copy.strips[1].center().y + 0.4
    fb_x = CHANNEL
    head = heads[3][1]
    pad(pen, head.right - 0.4, head.center().y)
    hline(pen, "m2", head.right - 0.6, fb_x + BAR_W / 2, head.center().y)
    vline(pen, "m2", fb_x, head.center().y - BAR_W / 2, fb_y + BAR_W / 2)
    hline(pen, "m2", fb_x - BAR_W / 2, loads.strips[0].right + 0.03, fb_y)
    strip_vias(pen, copy.strips[1], fb_y - 0.2, fb_y + 0.2)
    strip_vias(pen, loads.strips[0], fb_y - 0.2, fb_y + 0.2)

    # wire RB: Rb (bar 4, east head), Mfd source and its p-well ring
    pen.rect("m1", copy_ring.left, copy.strips[0].bottom + 0.2, copy.strips[0].right, copy.strips[0].bottom + 0.6)
    rb_y = copy.strips[0].bottom + 0.4
    rb_x = CHANNEL + 1.0
    head = heads[4][1]
    pad(pen, head.right - 0.4, head.center().y)
    hline(pen, "m2", head.right - 0.6, rb_x + BAR_W / 2, head.center().y)
    vline(pen, "m2", rb_x, head.center().y - BAR_W / 2, rb_y + BAR_W / 2)
    hline(pen, "m2", rb_x - BAR_W / 2, copy_ring.left + 0.3, rb_y)
    pad(pen, copy_ring.left + TAP / 2, rb_y)

    # take the shared PMOS source up to the n-tap ring (VDD)
    vdd_strip = loads.strips[1]
    strip_vias(pen, vdd_strip, vdd_strip.bottom + 0.2, vdd_strip.bottom + 1.2)
    ring_top = well_outer.top - TAP / 2
    vline(pen, "m2", vdd_strip.center().x, vdd_strip.bottom + 0.2, ring_top + 0.2)
    pad(pen, vdd_strip.center().x, ring_top)
    label(pen, "m1", (well_outer.left + well_outer.right) / 2, ring_top, "VDD")

    # wire PD: Mpd drain, both PMOS gates, Mkc drain
    diode(pen, loads.strips[2], loads.gates["top"])
    pd_strip = loads.strips[2]
    strip_vias(pen, pd_strip, pd_strip.bottom + 0.2, pd_strip.bottom + 1.2)
    pd_y = (well_outer.bottom - 0.4 + sink_top) / 2 - 0.1
    vline(pen, "m2", pd_strip.center().x, pd_y - BAR_W / 2, pd_strip.bottom + 1.2)
    target = copy_sink.strips[1]
    hline(pen, "m2", target.left - 0.03, pd_strip.right + 0.03, pd_y)
    vline(pen, "m2", target.center().x, target.top - 0.6, pd_y + BAR_W / 2, width=0.32)
    strip_vias(pen, target, target.top - 0.6, target.top - 0.06)

    # wire IB_BUF: Rgk (bar 5, east head) and the Mkd diode
    diode(pen, mirror.strips[0], mirror.gates["top"])
    ib_x = CHANNEL + 2.2
    head = heads[5][1]
    pad(pen, head.right - 0.4, head.center().y)
    hline(pen, "m2", head.right - 0.6, ib_x + BAR_W / 2, head.center().y)
    gate = mirror.gates["top"]
    ib_pad = via_stack(pen, gate.left, gate.bottom, gate.left + 0.4, gate.bottom + 0.4, "m1", "m2")
    vline(pen, "m2", ib_x, head.center().y - BAR_W / 2, ib_pad.top)
    pen.rect("m2", ib_x - BAR_W / 2, ib_pad.bottom, ib_pad.right, ib_pad.top)
    label(pen, "m2", ib_x, (sink_ring.bottom + ky) / 2, "IB_BUF")

    # wire GK: Rgk (bar 8, east head) to the CGK gate bar
    gk_x = CHANNEL + 2.9
    head = heads[8][1]
    pad(pen, head.right - 0.4, head.center().y)
    hline(pen, "m2", head.right - 0.6, gk_x + BAR_W / 2, head.center().y)
    vline(pen, "m2", gk_x, head.center().y - BAR_W / 2, filter_gate.bottom + 0.4)
    via_stack(pen, gk_x - BAR_W / 2, filter_gate.bottom, gk_x + BAR_W / 2, filter_gate.bottom + 0.4, "m1", "m2")

    # label the remaining ports
    label(pen, "m4", COUPLING / 2, COUPLING / 2, "IN")
    label(pen, "m1", sink_ring.right - TAP / 2, (sink_ring.bottom + sink_ring.top) / 2, "VSS")

    cell.shapes(pen.layer("boundary")).insert(cell.dbbox())
    return layout


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: arona_buffer.py [output GDS]")
    out = sys.argv[1] if len(sys.argv) > 1 else OUT
    layout = build()
    devices.write(layout, out)


if __name__ == "__main__":
    main()
