#!/usr/bin/env python3
# ARONA bias layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import (SIDE_TAP, TAP_WIDTH, label, mos_row, res_bar, row_width, strip_vias, tap_ring,  # noqa: E402
                     tap_stripe, via_stack, well_ring)

OUT = "build/gds/arona_bias.gds"

# Device sizes, as in the schematic
UNIT_W = 4.0          # every NMOS mirror unit and cascode
MIRROR_L = 4.0        # XMnr, XMdac, XMtest, XMfeed
CORE_L = 2.0          # XMn1, XMn2, XMinv, XMm3, XMsense
CASCODE_L = 0.5
PMOS_W = 10.0
PMOS_L = 2.0
SWITCH_L = 0.15
SERIES_W = 20.0       # XMbufsw, XMbalsw
RES_W = 0.69
RES_LONG = 20.12      # XRn, XRc
RES_SHORT = 16.0      # XRs
RES_PITCH = 2.2       # the 1.27 um rpm of a narrow bar, and 0.84 um between two (rpm.2)

# Floorplan
TAP = 0.17
MARGIN = 1.3          # diffusion to the inner edge of its ring
GAP = 0.5             # between finger groups of different drains
X0 = TAP + MARGIN
ROW_A = TAP + MARGIN                  # bn mirror
ROW_2 = ROW_A + UNIT_W + 2.6          # cascodes of the IREF mirror, resistors
ROW_3 = ROW_2 + UNIT_W + 4.4          # constant-gm mirror, its cascodes, enable logic
LOGIC = ROW_3 + 2.8                   # enable logic, under the ring
RING_TOP = ROW_3 + UNIT_W + 1.2 + TAP
WELL_BOTTOM = RING_TOP + 0.3 + 0.18   # n-tap ring's outer edge
SMALL = WELL_BOTTOM + TAP + 1.21      # enable PMOS
ROW_P = SMALL + 3.6                   # PMOS mirrors
WELL_TOP = ROW_P + PMOS_W + 1.0 + TAP
NORTH = WELL_TOP + 0.18
SOUTH = -0.125
RES_X = 24.3          # body of XRn and XRc, west end
CASCODE_X = 47.7      # IREF cascodes and switches
CORE_CASCODE_X = 71.2
NMOS_X = 88.5         # enable logic, first device

# Risers, picked clear of one another on metal 3
IREF_X = 23.0
BC_X = 23.9           # XRc's bc head
SN2_X = 27.4          # XRs's sn2 head
MIRROR_X = 33.0       # constant-gm gate bar
BN_X = 44.65          # XRn's bn head
AC_X = 45.45          # XRc's ac head
RS_VSS_X = 46.25      # XRs's VSS head
ITEST_X = 47.55
BPC_X = 51.0
CASCODE_GATE_X = 79.0
EN_X = 100.0
DIFF_X = 118.7

# Metal 2 tracks: EN under the cascodes, five in the channel under the constant-gm mirror, two under the PMOS
TRACK = {
    "EN": ROW_A + UNIT_W + 1.23,
    "IREF": ROW_2 + UNIT_W + 1.03, "kick": ROW_2 + UNIT_W + 1.03,
    "bc": ROW_2 + UNIT_W + 1.63,
    "ac": ROW_2 + UNIT_W + 2.23, "diffb": ROW_2 + UNIT_W + 2.23,
    "enb": ROW_2 + UNIT_W + 2.83, "VSS": ROW_2 + UNIT_W + 2.83,
    "DIFF": ROW_2 + UNIT_W + 3.43,
    "EN_P": SMALL + 2.0, "bp": SMALL + 2.6,
}


def place(pen, x, y, groups, w, l, kind="nfet", gate="top"):
    """Finger groups side by side from x, each in its own diffusion."""
    rows = {}
    start = x
    for name, nf, dummy in groups:
        rows[name] = mos_row(pen.at(x, y), w, l, nf, kind, gate=gate, dummy=dummy)
        x += row_width(w, l, nf) + GAP
    implant(pen, start, x - GAP, y, w, kind)
    return rows


def implant(pen, x0, x1, y, w, kind="nfet"):
    """One implant over a line of finger groups, so that no gap between them is under 0.38 um (nsdm.1, psdm.1)."""
    pen.rect("nsdm" if kind == "nfet" else "psdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + w + 0.125)


def level(y, index):
    """A metal 2 band over a finger row, index 0 at the bottom."""
    base = y + 0.3 + 0.75 * index
    return base, base + 0.4


def pick(row, first):
    return row.strips[first::2]


def band(pen, strips, span, reach=()):
    """Via 1 on every listed strip under one metal 2 band, stretched to the listed risers."""
    west = min([strip.left - 0.03 for strip in strips] + [x - 0.2 for x in reach])
    east = max([strip.right + 0.03 for strip in strips] + [x + 0.2 for x in reach])
    return devices.band(pen, strips, *span, west=west, east=east)


def centre(span):
    return (span[0] + span[1]) / 2


def link(pen, x, y0, y1, vias=()):
    """A metal 3 riser with via 2 down to metal 2 at both ends and at the listed heights."""
    pen.rect("m3", x - 0.2, min(y0, y1) - 0.2, x + 0.2, max(y0, y1) + 0.2)
    for y in (y0, y1) + tuple(vias):
        via_stack(pen, x - 0.2, y - 0.2, x + 0.2, y + 0.2, "m2", "m3")


def port(pen, x, y, edge):
    """A metal 3 riser from metal 2 at y to the block's edge."""
    via_stack(pen, x - 0.2, y - 0.2, x + 0.2, y + 0.2, "m2", "m3")
    pen.rect("m3", x - 0.2, min(y - 0.2, edge), x + 0.2, max(y + 0.2, edge))


def track(pen, name, x0, x1):
    y = TRACK[name]
    return pen.rect("m2", min(x0, x1) - 0.2, y - 0.2, max(x0, x1) + 0.2, y + 0.2)


def gate_pad(pen, gate, x, side):
    """A via stack from a gate bar to metal 3, hanging away from its row. Returns its centre."""
    y0 = gate.bottom if side == "top" else gate.top - 0.4
    via_stack(pen, x - 0.2, y0, x + 0.2, y0 + 0.4, "m1", "m3")
    return x, y0 + 0.2


def side_pad(pen, gate, x, side):
    """The gate bar carried in metal 1 sideways to a pad at x."""
    pen.rect("m1", min(x - 0.2, gate.left), gate.bottom, max(x + 0.2, gate.right), gate.top)
    return gate_pad(pen, gate, x, side)


def strap(pen, strips, y):
    """Metal 1 from each strip to a ring side at height y."""
    for strip in strips:
        pen.rect("m1", strip.left, min(y, strip.bottom + 0.1), strip.right, max(y, strip.top - 0.1))


def join(pen, rows, side):
    """One metal 1 line over the gate bars of several rows."""
    bars = [row.gates[side] for row in rows]
    return pen.rect("m1", min(bar.left for bar in bars), bars[0].bottom, max(bar.right for bar in bars), bars[0].top)


def tie(pen, strip, gate):
    """A diode: metal 1 from a strip to the gate bar below it."""
    pen.rect("m1", strip.left, gate.top - 0.1, strip.right, strip.bottom + 0.1)


def small_device(pen, x, y, w, l, kind):
    """A single-finger switch with its gate carried west to a pad, and a metal 2 drain pad on the far side of
    the gate. NMOS has its gate below, PMOS above. Returns the row, the gate pad and the drain pad."""
    side = "bottom" if kind == "nfet" else "top"
    row = mos_row(pen.at(x, y), w, l, 1, kind, gate=side)
    gate = side_pad(pen, row.gates[side], x - 0.55, side)
    drain = row.strips[1]
    cx = (drain.left + drain.right) / 2
    if kind == "nfet":
        pen.rect("m1", drain.left, drain.top - 0.1, drain.right, y + w + 0.75)
        via_stack(pen, cx - 0.2, y + w + 0.35, cx + 0.2, y + w + 0.75, "m1", "m2")
        return row, gate, (cx, y + w + 0.55)
    pen.rect("m1", drain.left, y - 0.75, drain.right, drain.bottom + 0.1)
    via_stack(pen, cx - 0.2, y - 0.75, cx + 0.2, y - 0.35, "m1", "m2")
    return row, gate, (cx, y - 0.55)


def centre_x(strip):
    return (strip.left + strip.right) / 2


def head_pad(pen, head, x):
    """A via stack from a resistor head's metal 1 to metal 3 at x. Returns its centre height."""
    via_stack(pen, x - 0.2, head.bottom + 0.05, x + 0.2, head.top - 0.05, "m1", "m3")
    return (head.bottom + head.top) / 2


def build():
    layout, cell, pen = devices.new_cell("arona_bias")

    # draw the IREF mirror units, XMnr in the middle
    print("draw the IREF mirror")
    reference = place(pen, X0, ROW_A, [("dac_w", 5, "first"), ("test", 5, ""), ("nr", 5, ""), ("feed", 5, ""),
                                       ("dac_e", 5, "last")], UNIT_W, MIRROR_L)
    join(pen, reference.values(), "top")
    sources = pick(reference["dac_w"], 1)
    for name in ("test", "nr", "feed", "dac_e"):
        sources += pick(reference[name], 0)
    strap(pen, sources, TAP / 2)

    # draw the resistors as three horizontal bars, XRs east-aligned
    res_y = ROW_2 - 0.5
    xrn = res_bar(pen.at(RES_X, res_y + RES_W, rotation=270), RES_W, RES_LONG)
    xrc = res_bar(pen.at(RES_X, res_y + RES_PITCH + RES_W, rotation=270), RES_W, RES_LONG)
    xrs = res_bar(pen.at(RES_X + RES_LONG - RES_SHORT, res_y + 2 * RES_PITCH + RES_W, rotation=270), RES_W,
                  RES_SHORT)

    # draw the IREF cascodes and their enable switches
    print("draw the cascodes and switches")
    cascodes = {}
    x = CASCODE_X
    for name, w, l, nf, gate in [("nrc", UNIT_W, CASCODE_L, 5, "top"), ("testsw", 2.5, SWITCH_L, 1, "bottom"),
                                 ("testc", UNIT_W, CASCODE_L, 5, "top"), ("dacsw", UNIT_W, SWITCH_L, 1, "bottom"),
                                 ("dacc", UNIT_W, CASCODE_L, 8, "top"), ("feedc", UNIT_W, CASCODE_L, 5, "top"),
                                 ("feedsw", 2.5, SWITCH_L, 1, "bottom")]:
        cascodes[name] = mos_row(pen.at(x, ROW_2), w, l, nf, gate=gate)
        x += row_width(w, l, nf) + 0.6
    implant(pen, cascodes["nrc"].diff.left, cascodes["feedsw"].diff.right, ROW_2, UNIT_W)
    join(pen, [cascodes[name] for name in ("nrc", "testc", "dacc", "feedc")], "top")

    # draw the constant-gm mirror, XMn1 in the middle of XMn2, and its cascodes
    print("draw the constant-gm mirror")
    core = place(pen, X0, ROW_3, [("inv_w", 6, "first"), ("m3_w", 2, ""), ("n2_w", 4, ""), ("n1", 2, ""),
                                  ("n2_e", 4, ""), ("m3_e", 2, ""), ("inv_e", 6, "last"), ("sense", 1, "")],
                 UNIT_W, CORE_L, gate="bottom")
    mirror_bar = join(pen, core.values(), "bottom")
    core_cascodes = place(pen, CORE_CASCODE_X, ROW_3, [("n1c", 2, ""), ("invc", 10, ""), ("m3c", 4, "")],
                          UNIT_W, CASCODE_L, gate="bottom")
    join(pen, core_cascodes.values(), "bottom")
    ring_inner_top = RING_TOP - TAP
    vss = (pick(core["inv_w"], 1) + pick(core["m3_w"], 0) + pick(core["n1"], 0) + pick(core["m3_e"], 0) +
           pick(core["inv_e"], 1) + [core["sense"].strips[0]])
    strap(pen, vss, ring_inner_top + 0.1)

    # draw the enable logic under the ring: sources strapped up, drains padded above
    nmos = {}
    for name, offset, w, l in [("acoff", 0.0, 0.42, SWITCH_L), ("bcoff", 2.4, 0.42, SWITCH_L),
                               ("enn", 4.8, 0.5, SWITCH_L), ("kicken", 7.2, 0.42, SWITCH_L), ("kick", 9.0, 0.42, 1.0),
                               ("diffn", 12.5, 0.5, SWITCH_L), ("bufoff", 15.0, 0.42, SWITCH_L)]:
        x = NMOS_X + offset
        # XMkicken's drain meets XMkick's source in metal 1, so it needs no pad
        if name == "kicken":
            row = mos_row(pen.at(x, LOGIC), w, l, 1, gate="bottom")
            nmos[name] = (row, side_pad(pen, row.gates["bottom"], x - 0.55, "bottom"), None)
        else:
            nmos[name] = small_device(pen, x, LOGIC, w, l, "nfet")
        if name != "kick":
            strap(pen, [nmos[name][0].strips[0]], ring_inner_top + 0.1)
    kicken_drain, kick_source = nmos["kicken"][0].strips[1], nmos["kick"][0].strips[0]
    pen.rect("m1", kicken_drain.left, kicken_drain.bottom, kick_source.right, kicken_drain.top)

    # draw the rings
    print("draw the rings")
    east = reference["dac_e"].diff.right + MARGIN + TAP
    tap_ring(pen, 0.0, 0.0, east, RING_TOP)
    well_ring(pen, 0.0, WELL_BOTTOM, east, WELL_TOP)

    # draw the PMOS mirrors: bp part with XMpr in the middle and XMbuf at its east end,
    # bpc part with XMp2 in the middle
    print("draw the PMOS mirrors")
    bp_row = place(pen, TAP + 0.7, ROW_P, [("cas_w", 5, "first"), ("cmp_w", 2, ""), ("pr", 2, ""),
                                           ("cmp_e", 2, ""), ("cas_e", 4, ""), ("rep", 2, ""), ("buf", 11, "last")],
                   PMOS_W, PMOS_L, "pfet", "bottom")
    bpc_row = place(pen, bp_row["buf"].diff.right + 1.0, ROW_P,
                    [("bal_w", 6, "first"), ("p1_w", 1, ""), ("p2", 2, ""), ("p1_e", 1, ""), ("bal_e", 6, "last")],
                    PMOS_W, PMOS_L, "pfet", "bottom")
    bp_bar = join(pen, bp_row.values(), "bottom")
    bpc_bar = join(pen, bpc_row.values(), "bottom")
    tie(pen, bp_row["pr"].strips[1], bp_bar)
    tie(pen, bpc_row["p2"].strips[1], bpc_bar)
    vdd = (pick(bp_row["cas_w"], 1) + pick(bp_row["cmp_w"], 0) + pick(bp_row["pr"], 0) + pick(bp_row["cmp_e"], 0) +
           pick(bp_row["cas_e"], 0) + pick(bp_row["rep"], 0) + pick(bp_row["buf"], 0) + pick(bpc_row["bal_w"], 1) +
           [bpc_row["p1_w"].strips[0]] + pick(bpc_row["p2"], 0) + [bpc_row["p1_e"].strips[1]] +
           pick(bpc_row["bal_e"], 1))
    strap(pen, vdd, WELL_TOP - TAP + 0.1)

    # draw the enable PMOS, sources strapped down to the ring, each inverter half over its NMOS half
    pmos = {}
    for name, x, w, l in [("bpoff", 40.0, 0.42, SWITCH_L), ("pull", 66.3, 0.42, 20.0),
                          ("enp", NMOS_X + 4.8, 1.0, SWITCH_L), ("diffp", NMOS_X + 12.5, 1.0, SWITCH_L),
                          ("bpcoff", 108.0, 0.42, SWITCH_L)]:
        pmos[name] = small_device(pen, x, SMALL, w, l, "pfet")
        strap(pen, [pmos[name][0].strips[0]], WELL_BOTTOM + TAP / 2)

    # draw the series switches in n-wells of their own on dbuf and dbal, 1.3 um from every other well
    print("draw XMbufsw and XMbalsw")
    series = {}
    well_x = east + 0.18 + 1.3
    series_y = ROW_3 + 1.03
    for name in ("bufsw", "balsw"):
        tap_x = well_x + 0.18
        diff_x = tap_x + TAP_WIDTH + SIDE_TAP
        row = mos_row(pen.at(diff_x, series_y), SERIES_W, SWITCH_L, 1, "pfet", gate="bottom")
        stripe = tap_stripe(pen, tap_x, series_y, tap_x + TAP_WIDTH, series_y + SERIES_W, kind="n")
        well_right = row.diff.right + 0.18
        pen.rect("nwell", well_x, series_y - 0.18, well_right, series_y + SERIES_W + 0.18)
        gate = gate_pad(pen, row.gates["bottom"], diff_x + 0.385, "bottom")
        series[name] = (row, stripe, gate)
        well_x = well_right + 1.3

    print("wire")

    # wire IREF: port, XRn, cascode gates
    head_pad(pen, xrn[0], IREF_X)
    port(pen, IREF_X, TRACK["IREF"], SOUTH)
    cascode_gate = gate_pad(pen, cascodes["nrc"].gates["top"], centre_x(cascodes["nrc"].strips[1]), "top")
    link(pen, *cascode_gate, TRACK["IREF"])
    track(pen, "IREF", IREF_X, cascode_gate[0])

    # wire bn: XRn, the mirror gates, XMnrc drains
    bn_x = centre_x(cascodes["nrc"].strips[1])
    band(pen, pick(cascodes["nrc"], 1), level(ROW_2, 4), reach=[BN_X])
    link(pen, BN_X, head_pad(pen, xrn[1], BN_X), centre(level(ROW_2, 4)))
    bar_pad = gate_pad(pen, reference["nr"].gates["top"], bn_x, "top")
    link(pen, bn_x, bar_pad[1], centre(level(ROW_2, 4)))

    # wire nref
    nref_x = centre_x(cascodes["nrc"].strips[2])
    band(pen, pick(reference["nr"], 1), level(ROW_A, 1), reach=[nref_x])
    band(pen, pick(cascodes["nrc"], 0), level(ROW_2, 1))
    link(pen, nref_x, centre(level(ROW_A, 1)), centre(level(ROW_2, 1)))

    # wire the switch inputs from the mirror drains
    dtest_x = centre_x(cascodes["testsw"].strips[0])
    band(pen, pick(reference["test"], 1), level(ROW_A, 0), reach=[dtest_x])
    band(pen, [cascodes["testsw"].strips[0]], level(ROW_2, 0), reach=[dtest_x])
    link(pen, dtest_x, centre(level(ROW_A, 0)), centre(level(ROW_2, 0)))
    ddac_x = centre_x(cascodes["dacsw"].strips[0])
    band(pen, pick(reference["dac_w"], 0)[1:] + pick(reference["dac_e"], 1)[:-1], level(ROW_A, 3), reach=[ddac_x])
    band(pen, [cascodes["dacsw"].strips[0]], level(ROW_2, 0), reach=[ddac_x])
    link(pen, ddac_x, centre(level(ROW_A, 3)), centre(level(ROW_2, 0)))
    dfeed_x = centre_x(cascodes["feedsw"].strips[1])
    band(pen, pick(reference["feed"], 1), level(ROW_A, 2), reach=[dfeed_x])
    band(pen, [cascodes["feedsw"].strips[1]], level(ROW_2, 0), reach=[dfeed_x])
    link(pen, dfeed_x, centre(level(ROW_A, 2)), centre(level(ROW_2, 0)))

    # join the switch outputs to the cascode sources
    band(pen, [cascodes["testsw"].strips[1]] + pick(cascodes["testc"], 0), level(ROW_2, 1))
    band(pen, [cascodes["dacsw"].strips[1]] + pick(cascodes["dacc"], 0), level(ROW_2, 1))
    band(pen, pick(cascodes["feedc"], 0) + [cascodes["feedsw"].strips[0]], level(ROW_2, 1))

    # wire EN: port, switch gates, enable logic, up to the PMOS
    port(pen, EN_X, TRACK["EN"], SOUTH)
    switch_gates = []
    for name in ("testsw", "dacsw", "feedsw"):
        row = cascodes[name]
        pad_x = row.diff.right + (0.83 if name == "feedsw" else 0.43)
        switch_gates.append(side_pad(pen, row.gates["bottom"], pad_x, "bottom"))
        link(pen, pad_x, switch_gates[-1][1], TRACK["EN"])
    track(pen, "EN", switch_gates[0][0], EN_X)
    enn_gate = nmos["enn"][1]
    link(pen, enn_gate[0], TRACK["EN"], TRACK["EN_P"])
    track(pen, "EN_P", pmos["bpoff"][1][0], pmos["bpcoff"][1][0])
    for name in ("bpoff", "bpcoff"):
        link(pen, *pmos[name][1], TRACK["EN_P"])

    # tie the start-up kick enable to EN
    link(pen, *nmos["kicken"][1], TRACK["EN"])

    # wire the cascode outputs: ITEST, IB_DAC north, bp to the PMOS mirror
    band(pen, pick(cascodes["testc"], 1), level(ROW_2, 3), reach=[ITEST_X])
    port(pen, ITEST_X, centre(level(ROW_2, 3)), NORTH)
    dac_x = centre_x(cascodes["dacc"].strips[3])
    band(pen, pick(cascodes["dacc"], 1), level(ROW_2, 3))
    port(pen, dac_x, centre(level(ROW_2, 3)), NORTH)
    bp_x = centre_x(cascodes["feedc"].strips[1])
    band(pen, pick(cascodes["feedc"], 1), level(ROW_2, 3))
    link(pen, bp_x, centre(level(ROW_2, 3)), TRACK["bp"])
    bpoff_drain = pmos["bpoff"][2]
    track(pen, "bp", bpoff_drain[0], bp_x)
    bp_pad = gate_pad(pen, bp_bar, bpoff_drain[0], "bottom")
    link(pen, *bpoff_drain, bp_pad[1], vias=[TRACK["bp"]])

    # wire the constant-gm core: sn2 to XRs, XRs to VSS, bpc up to the PMOS
    band(pen, pick(core["n2_w"], 0) + pick(core["n2_e"], 0), level(ROW_3, 0))
    link(pen, SN2_X, head_pad(pen, xrs[0], SN2_X), centre(level(ROW_3, 0)))
    ring_y = RING_TOP - TAP / 2
    via_stack(pen, RS_VSS_X - 0.2, ring_y - 0.2, RS_VSS_X + 0.2, ring_y + 0.2, "m1", "m3")
    pen.rect("m3", RS_VSS_X - 0.2, head_pad(pen, xrs[1], RS_VSS_X) - 0.2, RS_VSS_X + 0.2, ring_y + 0.2)
    band(pen, pick(core["n2_w"], 1) + pick(core["n2_e"], 1), level(ROW_3, 1), reach=[BPC_X])

    # join the mirror drains to the cascode sources
    band(pen, [core["n1"].strips[1]] + pick(core_cascodes["n1c"], 0), level(ROW_3, 2))
    band(pen, pick(core["inv_w"], 0)[1:] + pick(core["inv_e"], 0)[:-1] + pick(core_cascodes["invc"], 0),
         level(ROW_3, 3))
    band(pen, [core["m3_w"].strips[1], core["m3_e"].strips[1]] + pick(core_cascodes["m3c"], 0), level(ROW_3, 4))

    # wire bc: XRc, the mirror gates, XMn1c drains, XMbcoff
    link(pen, BC_X, head_pad(pen, xrc[0], BC_X), TRACK["bc"])
    link(pen, *gate_pad(pen, mirror_bar, MIRROR_X, "bottom"), TRACK["bc"])
    n1c_x = centre_x(core_cascodes["n1c"].strips[1])
    band(pen, [core_cascodes["n1c"].strips[1]], level(ROW_3, 0))
    link(pen, n1c_x, centre(level(ROW_3, 0)), TRACK["bc"])
    bcoff_drain = nmos["bcoff"][2]
    link(pen, *bcoff_drain, TRACK["bc"])
    track(pen, "bc", BC_X, bcoff_drain[0])

    # wire ac: XMp1 drains, cascode gates, XRc, XMacoff
    band(pen, [bpc_row["p1_w"].strips[1], bpc_row["p1_e"].strips[0]], level(ROW_P, 2), reach=[CASCODE_GATE_X])
    gate_pad(pen, core_cascodes["invc"].gates["bottom"], CASCODE_GATE_X, "bottom")
    link(pen, CASCODE_GATE_X, centre(level(ROW_P, 2)), TRACK["ac"])
    link(pen, AC_X, head_pad(pen, xrc[1], AC_X), TRACK["ac"])
    acoff_drain = nmos["acoff"][2]
    link(pen, *acoff_drain, TRACK["ac"])
    track(pen, "ac", AC_X, acoff_drain[0])

    # wire enb: inverter drains, XMbcoff and XMacoff gates
    enn_drain = nmos["enn"][2]
    link(pen, enn_drain[0], TRACK["enb"], pmos["enp"][2][1], vias=[enn_drain[1]])
    for name in ("acoff", "bcoff"):
        link(pen, *nmos[name][1], TRACK["enb"])
    track(pen, "enb", nmos["acoff"][1][0], nmos["kicken"][1][0])

    # wire kick: XMsense drain, XMpull drain, XMkick gate
    sense_x = centre_x(core["sense"].strips[1])
    band(pen, [core["sense"].strips[1]], level(ROW_3, 0))
    link(pen, sense_x, centre(level(ROW_3, 0)), TRACK["kick"])
    link(pen, *pmos["pull"][2], TRACK["kick"])
    link(pen, *nmos["kick"][1], TRACK["kick"])
    track(pen, "kick", sense_x, nmos["kick"][1][0])

    # tie the XMpull gate to the VSS ring
    pull_gate = pmos["pull"][1]
    via_stack(pen, pull_gate[0] - 0.2, ring_y - 0.2, pull_gate[0] + 0.2, ring_y + 0.2, "m1", "m3")
    pen.rect("m3", pull_gate[0] - 0.2, ring_y - 0.2, pull_gate[0] + 0.2, pull_gate[1] + 0.2)

    # wire bpc from XMkick and XMbpcoff
    pads = []
    for drain in (nmos["kick"][2], pmos["bpcoff"][2]):
        pads.append(gate_pad(pen, bpc_bar, drain[0], "bottom"))
        link(pen, drain[0], drain[1], pads[-1][1])

    # The constant-gm riser lands under the bp gate bar, so metal 2 carries bpc east to XMkick's pad.
    kick_pad = pads[0]
    link(pen, BPC_X, centre(level(ROW_3, 1)), kick_pad[1])
    pen.rect("m2", BPC_X - 0.2, kick_pad[1] - 0.2, kick_pad[0] + 0.2, kick_pad[1] + 0.2)

    # wire DIFF and diffb: port, inverter, XMbalsw gate
    port(pen, DIFF_X, TRACK["DIFF"], SOUTH)
    link(pen, nmos["diffn"][1][0], TRACK["DIFF"], pmos["diffp"][1][1], vias=[nmos["diffn"][1][1]])
    track(pen, "DIFF", nmos["diffn"][1][0], DIFF_X)
    diffn_drain = nmos["diffn"][2]
    link(pen, diffn_drain[0], TRACK["diffb"], pmos["diffp"][2][1], vias=[diffn_drain[1]])
    balsw_gate = series["balsw"][2]
    link(pen, *balsw_gate, TRACK["diffb"])
    track(pen, "diffb", diffn_drain[0], balsw_gate[0])

    # take VSS from the ring's east side to the buffer switch area
    track(pen, "VSS", nmos["bufoff"][1][0], series["bufsw"][2][0])
    via_stack(pen, east - TAP / 2 - 0.2, TRACK["VSS"] - 0.2, east - TAP / 2 + 0.2, TRACK["VSS"] + 0.2, "m1", "m2")

    # tie the IB_BUF switch gates to DIFF
    link(pen, *series["bufsw"][2], TRACK["DIFF"])
    link(pen, *nmos["bufoff"][1], TRACK["DIFF"])

    # wire dbuf and dbal to the series switches and their wells
    bufsw, buf_stripe, _ = series["bufsw"]
    balsw, bal_stripe, _ = series["balsw"]
    dbal = level(ROW_P, 0)
    band(pen, pick(bpc_row["bal_w"], 0)[1:] + pick(bpc_row["bal_e"], 0)[:-1] + [bal_stripe, balsw.strips[0]],
         dbal)
    dbuf = level(ROW_P, 1)
    band(pen, pick(bp_row["buf"], 1)[:-1] + [buf_stripe, bufsw.strips[0]], dbuf)

    # wire IB_BUF and IB_BAL north, and XMbufoff's drain to IB_BUF
    for row in (bufsw, balsw):
        x = centre_x(row.strips[1])
        top = row.diff.top - 1.0
        via_stack(pen, x - 0.2, top - 0.4, x + 0.2, top, "m1", "m3")
        pen.rect("m3", x - 0.2, top - 0.4, x + 0.2, NORTH)
    bufoff_drain = nmos["bufoff"][2]
    y = bufoff_drain[1]
    strip_vias(pen, bufsw.strips[1], y - 0.2, y + 0.2)
    pen.rect("m2", bufoff_drain[0] - 0.2, y - 0.2, bufsw.strips[1].right + 0.03, y + 0.2)

    # wire the PMOS outputs north
    rep_x = centre_x(bp_row["rep"].strips[1])
    band(pen, [bp_row["rep"].strips[1]], level(ROW_P, 0))
    port(pen, rep_x, centre(level(ROW_P, 0)), NORTH)
    cas_x = centre_x(bp_row["cas_w"].strips[4])
    band(pen, pick(bp_row["cas_w"], 0)[1:] + pick(bp_row["cas_e"], 1), level(ROW_P, 1))
    port(pen, cas_x, centre(level(ROW_P, 1)), NORTH)
    cmp_x = centre_x(bp_row["cmp_w"].strips[1])
    band(pen, [bp_row["cmp_w"].strips[1], bp_row["cmp_e"].strips[1]], level(ROW_P, 2))
    port(pen, cmp_x, centre(level(ROW_P, 2)), NORTH)

    # wire the constant-gm outputs north
    inv_x = centre_x(core_cascodes["invc"].strips[3])
    band(pen, pick(core_cascodes["invc"], 1), level(ROW_3, 1))
    port(pen, inv_x, centre(level(ROW_3, 1)), NORTH)
    m3_x = centre_x(core_cascodes["m3c"].strips[1])
    band(pen, pick(core_cascodes["m3c"], 1), level(ROW_3, 0))
    port(pen, m3_x, centre(level(ROW_3, 0)), NORTH)

    # label the ports
    for name, x in [("IB_CAS", cas_x), ("IB_CMP", cmp_x), ("IB_REP", rep_x), ("ITEST", ITEST_X), ("IB_DAC", dac_x),
                    ("IB_INV", inv_x), ("IB_M3", m3_x), ("IB_BUF", centre_x(bufsw.strips[1])),
                    ("IB_BAL", centre_x(balsw.strips[1]))]:
        label(pen, "m3", x, NORTH - 0.1, name)
    for name, x in [("IREF", IREF_X), ("EN", EN_X), ("DIFF", DIFF_X)]:
        label(pen, "m3", x, SOUTH + 0.1, name)
    label(pen, "m1", east / 2, TAP / 2, "VSS")
    label(pen, "m1", east / 2, WELL_TOP - TAP / 2, "VDD")

    cell.shapes(pen.layer("boundary")).insert(cell.dbbox())
    return layout


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: arona_bias.py [output GDS]")
    out = sys.argv[1] if len(sys.argv) > 1 else OUT
    layout = build()
    devices.write(layout, out)


if __name__ == "__main__":
    main()
