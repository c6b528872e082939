#!/usr/bin/env python3
"""Second OTA layout"""

import gdstk

import cmfb
import devices
from devices import Segment

# device sizes of ota2, cmfb and tgate: total width, length, fingers
SIZES = {
    "tail": (20, 1, 2),
    "pair": (18, 2.5, 2),
    "ncasc": (4, 0.5, 2),
    "pcasc": (7.5, 0.5, 2),
    "load_upper": (11.75, 1, 5),
    "load_lower": (11.75, 0.5, 5),
    "casc_diode": (0.42, 8, 1),
    "casc_source": (8, 4, 4),
    "tgate_n": (10, 0.15, 1),
    "tgate_p": (20, 0.15, 1),
}

PORTS = ("inp inn outp outn cmfb vbn_tail vbp_casc vbp_dac vcm_out vb_cm "
         "p1 p1b p2 p2b vdd vss").split()

# met3 columns from the right, each differential pair mirrored about a net
# between its halves so that both halves see the same neighbours
COLUMNS = ("vss inp vbn_tail inn vdd outp cmfb outn vb_cm vcm_out vbp_casc vbp_dac p1 p1b p2 p2b "
           "dn casc_gate dp lp man map ln "
           "oap gap obp gbp gbn obn gan oan").split()

# Five fingers a side cannot be interleaved about a shared centre in one row,
# so the load fingers stand on eleven equal slots with a dummy in the middle,
# in an order whose slots sum alike for both sides.
LOAD_ORDER = "ABABBDABAAB"


def finger_width(name):
    width, length, fingers = SIZES[name]
    finger = devices.snap(width / fingers)
    if abs(finger * fingers - width) > 0.002 * width:
        raise ValueError(f"{name}: {width} um does not split into {fingers} fingers on the grid")
    return finger, length, fingers


def split_aba(kind, name, gate, sides, supply):
    """One device of a pair in the middle and the other halved at both ends, ABA, one dummy between sections"""
    w, l, n = finger_width(name)
    (drain_a, source_a), (drain_b, source_b) = sides
    segments = [Segment(kind, w, l, [supply], [supply, supply], gap=devices.DUMMY_GAP)]
    for drain, source, count in ((drain_a, source_a, n // 2), (drain_b, source_b, n),
                                 (drain_a, source_a, n // 2)):
        gates, strips = devices.alternating(count, gate, source, drain)
        segments.append(Segment(kind, w, l, gates, strips, gap=devices.DUMMY_GAP))
        segments.append(Segment(kind, w, l, [supply], [supply, supply], gap=devices.DUMMY_GAP))
    return segments


def slotted(kind, name, gate, sides, supply):
    """Single fingers in the slots of LOAD_ORDER, each on its own diffusion, dummies at the ends"""
    w, l, _ = finger_width(name)
    (drain_a, source_a), (drain_b, source_b) = sides
    middle = len(LOAD_ORDER) // 2
    segments = [Segment(kind, w, l, [supply], [supply, supply], gap=devices.DUMMY_GAP)]
    for index, letter in enumerate(LOAD_ORDER):
        if letter == "D":
            gates, strips = [supply], [supply, supply]
        else:
            drain, source = (drain_a, source_a) if letter == "A" else (drain_b, source_b)
            gates = [gate]
            strips = [source, drain] if index < middle else [drain, source]
        segments.append(Segment(kind, w, l, gates, strips, gap=devices.DUMMY_GAP))
    segments.append(Segment(kind, w, l, [supply], [supply, supply], gap=devices.DUMMY_GAP))
    return segments


def band_segments():
    """The rows of devices from bottom to top: (kind, supply, segments)"""
    bands = []

    # place the tail and the cascode-gate diode
    w, l, n = finger_width("tail")
    segments = devices.with_dummies("n", w, l, *devices.alternating(n, "vbn_tail", "vss", "tail"), "vss")
    wd, ld, _ = finger_width("casc_diode")
    segments.append(Segment("n", wd, ld, ["casc_gate"], ["tail", "casc_gate"]))

    # interleave the input pair in the same row, ABBA with dummies
    w, l, n = finger_width("pair")
    gates, strips = devices.interleaved("ABBA" * (n // 2), {"A": "inp", "B": "inn"},
                                     {"A": "dn", "B": "dp"}, "tail")
    segments += devices.with_dummies("n", w, l, gates, strips, "vss")
    bands.append(("n", "vss", segments))

    # split the NMOS cascodes, ABA
    bands.append(("n", "vss", split_aba("n", "ncasc", "casc_gate", (("outp", "dp"), ("outn", "dn")), "vss")))

    # split the PMOS cascodes, ABA, and add the cascode-gate source beside them
    segments = split_aba("p", "pcasc", "vbp_casc", (("outp", "lp"), ("outn", "ln")), "vdd")
    w, l, n = finger_width("casc_source")
    segments += devices.with_dummies("p", w, l, *devices.alternating(n, "vbp_dac", "vdd", "casc_gate"), "vdd")
    bands.append(("p", "vdd", segments))

    # slot the lower and upper devices of the composite loads
    bands.append(("p", "vdd", slotted("p", "load_lower", "cmfb", (("lp", "map"), ("ln", "man")), "vdd")))
    bands.append(("p", "vdd", slotted("p", "load_upper", "cmfb", (("map", "vdd"), ("man", "vdd")), "vdd")))

    # place the CMFB switches, the pfet and nfet halves of each transmission gate
    for kind, supply, size, index in (("p", "vdd", "tgate_p", 3), ("n", "vss", "tgate_n", 2)):
        w, l, n = finger_width(size)
        segments = []
        for gate in cmfb.TGATES:
            gates, strips = devices.alternating(n, gate[index], gate[0], gate[1])
            segments.append(Segment(kind, w, l, gates, strips))
        bands.append((kind, supply, segments))
    return bands


def draw_columns(drawing, tracks):
    """Join every net's tracks by a met3 column left of the bands, and label the ports"""
    by_net = {}
    for net, y, x0, x1 in tracks:
        by_net.setdefault(net, []).append((y, x0, x1))
    joined = {net for net, found in by_net.items() if len(found) > 1}
    column_nets = [net for net in COLUMNS if net in PORTS or net in joined]
    column_nets += sorted((joined | set(PORTS)) - set(column_nets))
    column_x = {net: -1.0 - devices.COLUMN_PITCH * index for index, net in enumerate(column_nets)}
    for net, found in by_net.items():
        for y, x0, x1 in found:
            if net in column_x:
                x0 = column_x[net]
                drawing.square(devices.VIA2, x0, y, 0.2)
            drawing.box(devices.MET2, x0 - 0.3, y - devices.TRACK / 2, x1 + 0.3, y + devices.TRACK / 2)
    for net in column_nets:
        x = column_x[net]
        ys = [y for y, _, _ in by_net[net]]
        drawing.box(devices.MET3, x - devices.COLUMN / 2, min(ys) - 0.3, x + devices.COLUMN / 2, max(ys) + 0.3)
        drawing.box(devices.MET3_PIN, x - devices.COLUMN / 2, min(ys) - 0.3, x + devices.COLUMN / 2, min(ys) + 0.3)
        if net in PORTS:
            drawing.label(net, x, min(ys))


def build():
    drawing = devices.Drawing("ota2")
    tracks = []
    y = 0.0
    for kind, supply, segments in band_segments():
        y, _ = devices.draw_band(drawing, kind, supply, segments, y, tracks)
        y += devices.BAND_GAP
    cmfb.draw_caps(drawing, y, tracks)
    draw_columns(drawing, tracks)
    library = gdstk.Library("ota2", unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    return library, drawing.fingers


def main():
    devices.write_cell(build, "ota2")


if __name__ == "__main__":
    main()
