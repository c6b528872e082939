"""Drawing primitives of the drawn cells"""

import math
import sys

import gdstk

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


def write_cell(build, name):
    """Draw a cell and write it to the GDS file named on the command line"""
    if len(sys.argv) != 2:
        sys.exit(f"usage: {name}.py OUTPUT.gds")
    library, _ = build()
    library.write_gds(sys.argv[1])
    (x0, y0), (x1, y1) = library.cells[0].bounding_box()
    print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, written to {sys.argv[1]}")
