#!/usr/bin/env python3
"""First OTA layout"""

import gdstk

import devices
from cmfb import TGATES, draw_caps
from devices import (BAND_GAP, COLUMN, COLUMN_PITCH, MET2, MET3, MET3_PIN, TRACK, VIA2, Drawing, Segment,
                     alternating, draw_band, interleaved, snap, with_dummies)

# device sizes of ota1, cmfb, trimdac and tgate: total width, length, fingers
SIZES = {
    "tail": (80, 1, 4),
    "pair": (80, 2.5, 4),
    "ncasc": (8.5, 0.5, 2),
    "pcasc": (32, 0.5, 4),
    "load_upper": (42.3, 1, 18),
    "load_lower": (42.3, 0.5, 18),
    "casc_diode": (0.42, 8, 1),
    "casc_source": (8, 4, 4),
    "trim_unit": (2, 4, 1),
    "trim_switch": (1, 0.15, 1),
    "tgate_n": (10, 0.15, 1),
    "tgate_p": (20, 0.15, 1),
}
PORTS = ("inp inn outp outn cmfb vbn_tail vbp_casc vbp_dac vcm_out vb_cm "
         "trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 "
         "p1 p1b p2 p2b vdd vss").split()


def finger_width(name):
    width, length, fingers = SIZES[name]
    finger = snap(width / fingers)
    if abs(finger * fingers - width) > 0.002 * width:
        raise ValueError(f"{name}: {width} um does not split into {fingers} fingers on the grid")
    return finger, length, fingers


# --- Bands of devices ---------------------------------------------------------------

def band_segments():
    """The rows of devices from bottom to top: (kind, supply, segments)"""
    bands = []

    # place the tail and the cascode-gate diode
    w, l, n = finger_width("tail")
    segments = with_dummies("n", w, l, *alternating(n, "vbn_tail", "vss", "tail"), "vss")
    wd, ld, _ = finger_width("casc_diode")
    segments.append(Segment("n", wd, ld, ["casc_gate"], ["tail", "casc_gate"]))

    # interleave the input pair in the same row, ABBA with dummies
    w, l, n = finger_width("pair")
    gates, strips = interleaved("ABBA" * (n // 2), {"A": "inp", "B": "inn"}, {"A": "dn", "B": "dp"}, "tail")
    segments += with_dummies("n", w, l, gates, strips, "vss")
    bands.append(("n", "vss", segments))

    # split the NMOS cascodes, ABA
    w, l, n = finger_width("ncasc")
    segments = []
    for drain, source, count in (("outp", "dp", n // 2), ("outn", "dn", n), ("outp", "dp", n // 2)):
        segments += with_dummies("n", w, l, *alternating(count, "casc_gate", source, drain), "vss")
    bands.append(("n", "vss", segments))

    # place the trim DAC switches
    w, l, _ = finger_width("trim_switch")
    segments = [Segment("p", w, l, [f"trimb{bit}", f"trim{bit}"], ["dp", f"d{bit}", "dn"])
                for bit in range(5)]
    bands.append(("p", "vdd", segments))

    # array the trim DAC units and the cascode-gate source in four rows, point-symmetric
    # about the centre, with one unit alone at a row's end and then pairs sharing a drain
    w, l, _ = finger_width("trim_unit")
    for single, pairs, reverse in TRIM_ROWS:
        strips = [single]
        for drain in pairs:
            strips += ["vdd", drain]
        strips.append("vdd")
        if reverse:
            strips.reverse()
        gates = ["vbp_dac"] * (len(strips) - 1)
        bands.append(("p", "vdd", with_dummies("p", w, l, gates, strips, "vdd")))

    # split the PMOS cascodes, ABA
    w, l, n = finger_width("pcasc")
    segments = []
    for drain, source, count in (("outp", "lp", n // 2), ("outn", "ln", n), ("outp", "lp", n // 2)):
        segments += with_dummies("p", w, l, *alternating(count, "vbp_casc", source, drain), "vdd")
    bands.append(("p", "vdd", segments))

    # split the lower devices of the composite loads, ABA
    w, l, n = finger_width("load_lower")
    segments = []
    for drain, source, count in (("lp", "map", n // 2), ("ln", "man", n), ("lp", "map", n // 2)):
        segments += with_dummies("p", w, l, *alternating(count, "cmfb", source, drain), "vdd")
    bands.append(("p", "vdd", segments))

    # interleave the upper devices of the composite loads, ABBA sharing vdd
    w, l, n = finger_width("load_upper")
    gates, strips = interleaved("ABBA" * (n // 2), {"A": "cmfb", "B": "cmfb"}, {"A": "map", "B": "man"}, "vdd")
    bands.append(("p", "vdd", with_dummies("p", w, l, gates, strips, "vdd")))

    # place the CMFB switches, the pfet and nfet halves of each transmission gate
    for kind, supply, size, index in (("p", "vdd", "tgate_p", 3), ("n", "vss", "tgate_n", 2)):
        w, l, n = finger_width(size)
        segments = []
        for gate in TGATES:
            gates, strips = alternating(n, gate[index], gate[0], gate[1])
            segments.append(Segment(kind, w, l, gates, strips))
        bands.append((kind, supply, segments))
    return bands


# trim DAC rows from the bottom: the single unit, the drains of the pairs, and
# whether the row is mirrored; rows 3 and 2 are rows 0 and 1 turned about the centre
TRIM_ROWS = [
    ("d1", ["d4", "d3", "d4", "d2"], False),
    ("d0", ["d4", "casc_gate", "d3", "d4"], True),
    ("dn", ["d4", "casc_gate", "d3", "d4"], False),
    ("d1", ["d4", "d3", "d4", "d2"], True),
]

def draw_columns(drawing, tracks):
    """Join every net's tracks by a met3 column left of the bands, and label the ports"""
    by_net = {}
    for net, y, x0, x1 in tracks:
        by_net.setdefault(net, []).append((y, x0, x1))
    column_nets = [net for net in PORTS] + sorted(
        net for net, found in by_net.items() if net not in PORTS and len(found) > 1)
    column_x = {net: -1.0 - COLUMN_PITCH * index for index, net in enumerate(column_nets)}
    for net, found in by_net.items():
        for y, x0, x1 in found:
            if net in column_x:
                x0 = column_x[net]
                drawing.square(VIA2, x0, y, 0.2)
            drawing.box(MET2, x0 - 0.3, y - TRACK / 2, x1 + 0.3, y + TRACK / 2)
    spare_y = min(y for _, y, _, _ in tracks)
    for net in column_nets:
        x = column_x[net]
        ys = [y for y, _, _ in by_net.get(net, [])] or [spare_y, spare_y + 2.0]
        drawing.box(MET3, x - COLUMN / 2, min(ys) - 0.3, x + COLUMN / 2, max(ys) + 0.3)
        drawing.box(MET3_PIN, x - COLUMN / 2, min(ys) - 0.3, x + COLUMN / 2, min(ys) + 0.3)
        if net in PORTS:
            drawing.label(net, x, min(ys))


def build():
    drawing = Drawing("ota1")
    tracks = []
    y = 0.0
    for kind, supply, segments in band_segments():
        y, _ = draw_band(drawing, kind, supply, segments, y, tracks)
        y += BAND_GAP
    draw_caps(drawing, y, tracks)
    draw_columns(drawing, tracks)
    library = gdstk.Library("ota1", unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    return library, drawing.fingers


def main():
    devices.write_cell(build, "ota1")


if __name__ == "__main__":
    main()
