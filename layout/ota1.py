#!/usr/bin/env python3
"""First OTA layout"""

import math
import sys

import gdstk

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
CAP_SIDE = 7.75

PORTS = ("inp inn outp outn cmfb vbn_tail vbp_casc vbp_dac vcm_out vb_cm "
         "trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 "
         "p1 p1b p2 p2b vdd vss").split()

# GDS layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)

# rule values used by the drawing, in um
GRID = 0.005
CUT = 0.17
CUT_PITCH = 0.34
MCON_PITCH = 0.36
SD = 0.34
BAR = 0.33
BAR_GAP = 0.2
ENDCAP = 0.13
STUB = 0.26
TRACK = 0.3
TRACK_PITCH = 0.5
RING = 0.41
RING_MARGIN = 0.5
SEGMENT_GAP = 1.0
DUMMY_GAP = 0.3
BAND_GAP = 0.6
COLUMN = 0.4
COLUMN_PITCH = 0.8
CAP_PITCH = CAP_SIDE + 0.28 + 4.9
CAP_ROW_GAP = 2.0
CAP_X0 = 2.0


def snap(value):
    return round(value / GRID) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.fingers = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, xc, yc, side):
        self.box(layer, xc - side / 2, yc - side / 2, xc + side / 2, yc + side / 2)

    def label(self, text, x, y):
        for layer in (MET3_LABEL, MET3_PIN):
            self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def cut_centres(start, end, pitch, margin):
    """Centres of cuts of size CUT spread over [start, end], keeping margin at both ends"""
    span = end - start - 2 * margin
    count = max(1, int(math.floor((span - CUT) / pitch + 1e-6)) + 1)
    first = snap_down(start + (end - start - (count - 1) * pitch) / 2)
    return [first + index * pitch for index in range(count)]


# --- Devices ---------------------------------------------------------------------

class Segment:
    """One diffusion with its fingers: gates[i] sits between strips[i] and strips[i + 1]"""

    def __init__(self, kind, width, length, gates, strips, gap=None):
        assert len(strips) == len(gates) + 1
        self.gap = gap
        self.kind = kind
        self.width = width
        self.length = length
        self.gates = gates
        self.strips = strips
        self.extension = max(0.0, (BAR - length) / 2)
        mixed = any(a != b for a, b in zip(gates, gates[1:]))
        self.sd = max(SD, snap(0.21 + 2 * self.extension)) if mixed else SD
        self.span = len(gates) * length + len(strips) * self.sd

    def draw(self, drawing, x0, y0):
        """Draw at lower-left diffusion corner (x0, y0); return S/D and gate stubs"""
        w, l, sd = self.width, self.length, self.sd
        y1 = y0 + w
        drawing.box(DIFF, x0, y0, x0 + self.span, y1)
        source_drain = []
        fingers = []
        x = x0
        for index, net in enumerate(self.strips):
            centre = x + sd / 2
            source_drain.append((net, centre))
            x += sd
            if index < len(self.gates):
                fingers.append((self.gates[index], x))
                x += l

        # contact every strip
        stubs = []
        for net, centre in source_drain:
            rows = cut_centres(y0, y1, CUT_PITCH, 0.065)
            for yc in rows:
                drawing.square(LICON, centre, yc, CUT)
            li0, li1 = rows[0] - CUT / 2 - 0.08, rows[-1] + CUT / 2 + 0.08
            drawing.box(LI, centre - CUT / 2, li0, centre + CUT / 2, li1)
            mcons = cut_centres(li0, li1, MCON_PITCH, 0.0)
            for yc in mcons:
                drawing.square(MCON, centre, yc, CUT)
            stubs.append(("down", net, centre, mcons[-1] + CUT / 2 + 0.06))

        # draw the fingers and one contacted bar for each run of equal gates
        bar0 = y1 + BAR_GAP
        contact_y = bar0 + BAR / 2
        for index, (net, fx) in enumerate(fingers):
            drawing.fingers.append((net, self.strips[index], self.strips[index + 1],
                                    fx + l / 2, y0 + w / 2, w))
        runs = []
        for net, fx in fingers:
            drawing.box(POLY, fx, y0 - ENDCAP, fx + l, bar0)
            if runs and runs[-1][0] == net and math.isclose(runs[-1][2] + sd, fx):
                runs[-1][2] = fx + l
            else:
                runs.append([net, fx, fx + l])
        licon_x = []
        for net, left, right in runs:
            left -= self.extension
            right += self.extension
            drawing.box(POLY, left, bar0, right, bar0 + BAR)
            cuts = cut_centres(left, right, CUT_PITCH, 0.05)
            for xc in cuts:
                drawing.square(LICON, xc, contact_y, CUT)
            licon_x += cuts
            drawing.box(LI, cuts[0] - CUT / 2 - 0.08, contact_y - 0.115,
                        cuts[-1] + CUT / 2 + 0.08, contact_y + 0.115)
            centre = snap((left + right) / 2)
            mcon_x = min(cuts, key=lambda xc: abs(xc - centre))
            drawing.square(MCON, mcon_x, contact_y, CUT)
            stubs.append(("up", net, mcon_x, contact_y - CUT / 2 - 0.06))
        drawing.box(NPC, min(licon_x) - CUT / 2 - 0.1, contact_y - CUT / 2 - 0.1,
                    max(licon_x) + CUT / 2 + 0.1, contact_y + CUT / 2 + 0.1)
        return stubs, bar0 + BAR


def interleaved(pattern, nets, drains, shared):
    """Fingers in a pattern of letters, drains between equal letters, the shared net between unequal ones"""
    gates = [nets[letter] for letter in pattern]
    strips = [drains[pattern[0]]]
    for index in range(1, len(pattern)):
        before, after = pattern[index - 1], pattern[index]
        strips.append(drains[before] if before == after else shared)
    strips.append(drains[pattern[-1]])
    return gates, strips


def alternating(count, gate, first, second):
    gates = [gate] * count
    strips = [first if index % 2 == 0 else second for index in range(count + 1)]
    return gates, strips


def with_dummies(kind, width, length, gates, strips, supply):
    """Flank a device with dummy fingers on their own diffusion, every terminal on the supply"""
    def dummy():
        return Segment(kind, width, length, [supply], [supply, supply], gap=DUMMY_GAP)
    return [dummy(), Segment(kind, width, length, gates, strips, gap=DUMMY_GAP), dummy()]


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

# transmission gates of the CMFB: a, b, en, enb
TGATES = [
    ("oap", "vcm_out", "p1", "p1b"), ("gap", "vb_cm", "p1", "p1b"),
    ("oan", "vcm_out", "p1", "p1b"), ("gan", "vb_cm", "p1", "p1b"),
    ("oap", "outp", "p2", "p2b"), ("gap", "cmfb", "p2", "p2b"),
    ("oan", "outn", "p2", "p2b"), ("gan", "cmfb", "p2", "p2b"),
    ("obp", "vcm_out", "p2", "p2b"), ("gbp", "vb_cm", "p2", "p2b"),
    ("obn", "vcm_out", "p2", "p2b"), ("gbn", "vb_cm", "p2", "p2b"),
    ("obp", "outp", "p1", "p1b"), ("gbp", "cmfb", "p1", "p1b"),
    ("obn", "outn", "p1", "p1b"), ("gbn", "cmfb", "p1", "p1b"),
]

# MIM units of the CMFB, lower row then upper row, top plate first; the p and n
# sides, and the two sense pairs, share a centroid
CAPS = [("cmfb", "outp"), ("cmfb", "outn"), ("gap", "oap"), ("gan", "oan"),
        ("gbn", "obn"), ("gbp", "obp"), ("cmfb", "outn"), ("cmfb", "outp")]


def track_order(nets, supply):
    ordered = [supply] + sorted(set(nets) - {supply})
    return ordered


def draw_band(drawing, kind, supply, segments, y_base, tracks):
    """Draw one row of devices with its guard ring and met2 tracks; append tracks (net, y, x0, x1)"""
    down_nets, up_nets = [], []
    for segment in segments:
        down_nets += segment.strips
        up_nets += segment.gates
    down = track_order(down_nets, supply)
    up = sorted(set(up_nets))
    down_y = {net: y_base + TRACK_PITCH / 2 + TRACK_PITCH * index for index, net in enumerate(down)}

    ring_y0 = y_base + TRACK_PITCH * len(down) + 0.3
    inner_y0 = ring_y0 + RING
    diff_y0 = inner_y0 + RING_MARGIN
    inner_x0 = RING
    x = inner_x0 + RING_MARGIN
    stubs, top = [], diff_y0
    diff_x1 = x
    for index, segment in enumerate(segments):
        if index:
            following = segment.gap if segment.gap is not None and segments[index - 1].gap is not None else SEGMENT_GAP
            x = diff_x1 + following
        segment_stubs, bar_top = segment.draw(drawing, x, diff_y0)
        stubs += segment_stubs
        top = max(top, bar_top)
        diff_x1 = x + segment.span
    diff_top = diff_y0 + max(segment.width for segment in segments)
    inner_x1 = diff_x1 + RING_MARGIN
    inner_y1 = top + RING_MARGIN
    ring_y1 = inner_y1 + RING
    up_y = {net: ring_y1 + 0.45 + TRACK_PITCH * index for index, net in enumerate(up)}

    # implant the devices, and ring them with taps of the opposite implant
    device_implant, tap_implant = (NSDM, PSDM) if kind == "n" else (PSDM, NSDM)
    drawing.box(device_implant, inner_x0 + RING_MARGIN - 0.125, diff_y0 - 0.125,
                diff_x1 + 0.125, diff_top + 0.125)
    outer = (0, ring_y0, inner_x1 + RING, ring_y1)
    sides = [(outer[0], outer[1], outer[2], inner_y0), (outer[0], inner_y1, outer[2], outer[3]),
             (outer[0], outer[1], inner_x0, outer[3]), (inner_x1, outer[1], outer[2], outer[3])]
    for x0, y0, x1, y1 in sides:
        drawing.box(TAP, x0, y0, x1, y1)
    drawing.box(tap_implant, outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, inner_y0 + 0.125)
    drawing.box(tap_implant, outer[0] - 0.125, inner_y1 - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    drawing.box(tap_implant, outer[0] - 0.125, outer[1] - 0.125, inner_x0 + 0.125, outer[3] + 0.125)
    drawing.box(tap_implant, inner_x1 - 0.125, outer[1] - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    if kind == "p":
        drawing.box(NWELL, outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)

    # contact the ring, with li along its centre line
    mid = RING / 2
    for y in (ring_y0 + mid, inner_y1 + mid):
        for xc in cut_centres(outer[0], outer[2], CUT_PITCH, 0.12):
            drawing.square(LICON, xc, y, CUT)
        drawing.box(LI, outer[0] + 0.04, y - CUT / 2, outer[2] - 0.04, y + CUT / 2)
    for x in (mid, inner_x1 + mid):
        for yc in cut_centres(inner_y0 + 0.2, inner_y1 - 0.2, CUT_PITCH, 0.0):
            drawing.square(LICON, x, yc, CUT)
        drawing.box(LI, x - CUT / 2, outer[1] + 0.04, x + CUT / 2, outer[3] - 0.04)
    for x in (mid, inner_x1 + mid):
        y = ring_y0 + mid
        drawing.square(MCON, x, y, CUT)
        stubs.append(("down", supply, x, y + CUT / 2 + 0.06))

    # run stubs to the tracks
    reach = {}
    for direction, net, x, end in stubs:
        if direction == "down":
            y = down_y[net]
            drawing.box(MET1, x - STUB / 2, y - 0.075 - 0.085, x + STUB / 2, end)
        else:
            y = up_y[net]
            drawing.box(MET1, x - STUB / 2, end, x + STUB / 2, y + 0.075 + 0.085)
        drawing.square(VIA1, x, y, 0.15)
        reach.setdefault((net, y), []).append(x)
    for (net, y), xs in reach.items():
        tracks.append((net, y, min(xs), max(xs)))
    top_y = ring_y1 + 0.3 + TRACK_PITCH * len(up) + 0.2
    return top_y, outer[2]


def draw_caps(drawing, y_base, tracks):
    """Draw the MIM units in two rows above their met2 tracks; both plates come down to the tracks on met3"""
    nets = sorted({net for pair in CAPS for net in pair})
    track_y = {net: y_base + TRACK_PITCH / 2 + TRACK_PITCH * index for index, net in enumerate(nets)}
    tab_y0 = y_base + TRACK_PITCH * len(nets) + 0.5
    lower_y = tab_y0 + 2.0
    upper_y = lower_y + CAP_SIDE + CAP_ROW_GAP
    reach = {}
    for index, (top, bottom) in enumerate(CAPS):
        column, row = index % 4, index // 4
        lower_x = CAP_X0 + column * CAP_PITCH
        if row == 0:
            cx, cy = lower_x, lower_y
            bottom_x = cx + 0.5
            strap_x = cx + CAP_SIDE - 1.5
            pad_y = tab_y0 - 0.4
        else:
            # the upper unit's tabs come down through the gap right of the lower unit,
            # each 1.2 um from every bottom plate it does not belong to
            gap = lower_x + CAP_SIDE + 0.14
            cx, cy = gap + 0.9, upper_y
            bottom_x = gap + 1.2 + 0.25
            strap_x = gap + 1.2 + 0.5 + 1.2 + 0.4
            pad_y = upper_y - 1.9
        drawing.box(CAPM, cx, cy, cx + CAP_SIDE, cy + CAP_SIDE)
        drawing.box(MET3, cx - 0.14, cy - 0.14, cx + CAP_SIDE + 0.14, cy + CAP_SIDE + 0.14)

        # lift the top plate through a via3 array onto a met4 strap
        middle_x, middle_y = cx + CAP_SIDE / 2, cy + CAP_SIDE / 2
        for ix in range(4):
            for iy in range(4):
                drawing.square(VIA3, middle_x - 0.6 + 0.4 * ix, middle_y - 0.6 + 0.4 * iy, 0.2)
        drawing.box(MET4, middle_x - 0.9, middle_y - 0.9, middle_x + 0.9, middle_y + 0.9)
        drawing.box(MET4, strap_x - 0.5, pad_y - 0.4, strap_x + 0.5, middle_y + 0.9)
        drawing.box(MET4, strap_x - 0.5, middle_y - 0.9, middle_x, middle_y + 0.9)
        for ix in (-0.2, 0.2):
            for iy in (-0.2, 0.2):
                drawing.square(VIA3, strap_x + ix, pad_y + iy, 0.2)

        # drop both tabs to the tracks
        for net, x, half, y1 in ((bottom, bottom_x, 0.25, cy), (top, strap_x, 0.4, pad_y + 0.4)):
            y = track_y[net]
            drawing.box(MET3, x - half, y - 0.2, x + half, y1)
            drawing.square(VIA2, x, y, 0.2)
            reach.setdefault(net, []).append(x)
    for net, xs in reach.items():
        tracks.append((net, track_y[net], min(xs), max(xs)))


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
    if len(sys.argv) != 2:
        sys.exit("usage: ota1.py OUTPUT.gds")
    library, _ = build()
    library.write_gds(sys.argv[1])
    (x0, y0), (x1, y1) = library.cells[0].bounding_box()
    print(f"ota1: {x1 - x0:.2f} x {y1 - y0:.2f} um, written to {sys.argv[1]}")


if __name__ == "__main__":
    main()
