#!/usr/bin/env python3
"""Comparator layout"""

import gdstk

import devices
from devices import (BAND_GAP, COLUMN, COLUMN_PITCH, CUT, CUT_PITCH, DUMMY_GAP, LI, LICON, MCON, MET1, MET2, MET3,
                     MET3_PIN, NSDM, NWELL, PSDM, RING, RING_MARGIN, SEGMENT_GAP, STUB, TAP, TRACK, TRACK_PITCH, VIA1,
                     VIA2, Segment, cut_centres)

PORTS = "inp inn clk outp outn vdd vss".split()

# mirror partners, the net of the left half first
PAIRS = [("inp", "inn"), ("sidea", "sideb"), ("latcha", "latchb"), ("seta", "setb"),
         ("setab", "setbb"), ("outp", "outn"), ("opmid", "onmid")]
INSTANCE_PAIRS = [
    ("xinp", "xinn"), ("xlna", "xlnb"), ("xlpa", "xlpb"), ("xrla", "xrlb"), ("xrsa", "xrsb"),
    ("xbuf1an", "xbuf1bn"), ("xbuf1ap", "xbuf1bp"), ("xbuf2an", "xbuf2bn"), ("xbuf2ap", "xbuf2bp"),
    ("xopna", "xonna"), ("xopnb", "xonnb"), ("xoppa", "xonpa"), ("xoppb", "xonpb"),
]
MIRROR = {}
for _first, _second in PAIRS + INSTANCE_PAIRS:
    MIRROR[_first], MIRROR[_second] = _second, _first


def mirrored(name):
    return MIRROR.get(name, name)


# left half of each row, from the outer edge to the axis: instances (one a gate),
# width, length, gates, strips; "dummy" is one finger with every terminal on the
# supply. The tail is drawn as two mirrored fingers of half its width.
NMOS_LEFT = [
    (["xopna", "xopnb"], 0.84, 0.15, ["setab", "outn"], ["outp", "opmid", "vss"]),
    (["xbuf2an"], 0.42, 0.15, ["seta"], ["setab", "vss"]),
    (["xbuf1an"], 0.84, 0.15, ["latcha"], ["vss", "seta"]),
    (["xlna"], 1.0, 0.15, ["latchb"], ["latcha", "sidea"]),
    ("dummy", 4.0, 0.5),
    (["xinp"], 4.0, 0.5, ["inp"], ["sidea", "tail"]),
    ("dummy", 4.0, 0.5),
    (["xtail"], 1.0, 0.15, ["clk"], ["vss", "tail"]),
]
PMOS_LEFT = [
    (["xoppa", "xoppb"], 0.84, 0.15, ["setab", "outn"], ["vdd", "outp", "vdd"]),
    (["xbuf2ap"], 0.84, 0.15, ["seta"], ["setab", "vdd"]),
    (["xbuf1ap"], 0.42, 0.15, ["latcha"], ["vdd", "seta"]),
    (["xlpa"], 1.0, 0.15, ["latchb"], ["latcha", "vdd"]),
    (["xrla", "xrsa"], 0.42, 0.15, ["clk", "clk"], ["latcha", "vdd", "sidea"]),
]
ROWS = [("n", "vss", NMOS_LEFT), ("p", "vdd", PMOS_LEFT)]

LANE_GAP = 0.5
CROSSOVER = 0.65
COLUMN_END = 0.3

# the first column slot off the axis, clear of the crossovers
FIRST_SLOT = 2


class Drawing(devices.Drawing):
    def __init__(self, name):
        super().__init__(name)
        self.wires = []
        self.devices = []

    def wire(self, net, layer, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        x0, x1 = sorted((devices.snap(x0), devices.snap(x1)))
        y0, y1 = sorted((devices.snap(y0), devices.snap(y1)))
        self.wires.append((net, layer, x0, y0, x1, y1))


def wire_lengths(wires):
    """Drawn metal length of each net: the long side of each of its met1, met2 and met3 boxes"""
    lengths = {}
    for net, _, x0, y0, x1, y1 in wires:
        lengths[net] = lengths.get(net, 0.0) + max(x1 - x0, y1 - y0)
    return lengths


# --- Placement ---------------------------------------------------------------------

def segment_of(entry, supply, mirror):
    if entry[0] == "dummy":
        _, width, length = entry
        return Segment("n" if supply == "vss" else "p", width, length, [supply], [supply, supply],
                       gap=DUMMY_GAP), [None]
    instances, width, length, gates, strips = entry
    if mirror:
        instances = [mirrored(name) for name in reversed(instances)]
        gates = [mirrored(net) for net in reversed(gates)]
        strips = [mirrored(net) for net in reversed(strips)]
    kind = "n" if supply == "vss" else "p"
    return Segment(kind, width, length, gates, strips), instances


def place_row(kind, supply, left):
    """Segments of a row with their left x, mirror-symmetric about x = 0"""
    placed = []
    x = -SEGMENT_GAP / 2
    following = None
    for entry in reversed(left):
        segment, instances = segment_of(entry, supply, False)
        if following:
            x -= gap_between(segment, following)
        x -= segment.span
        placed.append((segment, instances, x))
        mirror, mirror_instances = segment_of(entry, supply, True)
        placed.append((mirror, mirror_instances, -x - segment.span))
        following = segment
    return sorted(placed, key=lambda item: item[2])


def row_stubs(placed, supply):
    """Stubs of a row's devices and ring corners, with the row's diffusion at y = 0"""
    scratch = Drawing("scratch")
    stubs = []
    for segment, _, x in placed:
        found, _ = segment.draw(scratch, x, 0.0)
        stubs += found
    outer = ring_outer(placed)
    for x in (-outer + RING / 2, outer - RING / 2):
        stubs.append(("down", supply, x, 0.0))
    return stubs


def gap_between(first, second):
    """A dummy sits close to the device it shields, which has its size"""
    shielding = (first.gap is not None or second.gap is not None) and (
        first.width, first.length) == (second.width, second.length)
    return DUMMY_GAP if shielding else SEGMENT_GAP


def ring_outer(placed):
    return max(x + segment.span for segment, _, x in placed) + RING_MARGIN + RING


# --- Columns and lanes ------------------------------------------------------------------

def plan(rows):
    """Columns of the nets that join groups of tracks, and the lanes of every group"""
    groups = []
    for kind, supply, placed, stubs in rows:
        groups.append([stub for stub in stubs if stub[0] == "down"])
        groups.append([stub for stub in stubs if stub[0] == "up"])
    found = {}
    for group, stubs in enumerate(groups):
        for _, net, x, _ in stubs:
            found.setdefault(net, {}).setdefault(group, []).append(x)
    wired = {net: by_group for net, by_group in found.items()
             if net in PORTS or sum(len(xs) for xs in by_group.values()) > 1}

    # shield the pairs that cross the axis with the row's supply
    for group in range(len(groups)):
        if any(x > 0 for first, _ in PAIRS for x in wired.get(first, {}).get(group, [])):
            wired[rows[group // 2][1]].setdefault(group, [])

    # place every column with its mirror image, and keep the axis free for the crossovers
    columns = {}
    taken = []
    wanted = []
    for net, by_group in wired.items():
        if mirrored(net) != net and net not in dict(PAIRS):
            continue
        if len(by_group) < 2 and net not in PORTS:
            continue
        xs = [x for group_xs in by_group.values() for x in group_xs if x < 0]
        target = sum(xs) / len(xs) if xs else -COLUMN_PITCH
        wanted.append((abs(target), net, target, min(by_group), max(by_group)))
    for _, net, target, first, last in sorted(wanted):
        candidates = sorted(range(FIRST_SLOT, 200), key=lambda k: abs(-k * COLUMN_PITCH - target))
        for slot in candidates:
            x = -slot * COLUMN_PITCH
            if all(abs(x - other) > COLUMN_PITCH / 2 or last + 1 < low or first > high + 1
                   for other, low, high in taken):
                break
        taken += [(x, first, last), (-x, first, last)]
        if mirrored(net) == net:
            columns[net] = [x, -x]
        else:
            columns[net] = [x]
            columns[mirrored(net)] = [-x]

    # Give each group its lanes, nearest the row first, a mirrored pair sharing one.
    # A pair that crosses the axis takes two lanes and swaps them at the axis, so
    # each lane holds the left part of one net and the mirrored part of the other.
    # The crossover itself is not symmetric, so the crossing pairs lie furthest
    # from the row, away from clk, with supply lanes between them.
    lanes = []
    for group in range(len(groups)):
        supply = rows[group // 2][1]
        extents = {}
        for net, by_group in wired.items():
            if group in by_group:
                xs = by_group[group] + columns.get(net, [])
                extents[net] = (min(xs), max(xs))
        order, crossing, done = [], [], set()
        for net in ["clk", supply, "tail"] + [net for pair in PAIRS for net in pair]:
            partner = mirrored(net)
            if net not in extents or net in done or net == supply and not wired[net][group]:
                continue
            done.update((net, partner))
            if partner == net or partner not in extents:
                order.append([(net, *extents[net])])
            elif extents[net][1] + TRACK + LANE_GAP / 2 < 0:
                order.append([(net, *extents[net]), (partner, *extents[partner])])
            else:
                low, high = extents[net]
                reach = max(-low, high, *columns[supply])
                shield = [(supply, -reach, reach)]
                if not crossing:
                    crossing.append(shield)
                crossing.append([(net, low, -CROSSOVER), (partner, CROSSOVER, -low)])
                crossing.append([(net, CROSSOVER, high), (partner, -high, -CROSSOVER)])
                crossing.append(shield)
        order += crossing
        if group % 2 == 0:
            order.reverse()
        lanes.append(order)
    return wired, columns, lanes


# --- Drawing ---------------------------------------------------------------------------

def draw_row(drawing, kind, supply, placed, y_base, down_lanes, up_count):
    """Draw a row of devices in its guard ring; return the stubs at their drawn height and the lane heights"""
    down_y = [y_base + TRACK_PITCH / 2 + TRACK_PITCH * index for index in range(len(down_lanes))]
    ring_y0 = y_base + TRACK_PITCH * len(down_lanes) + 0.3
    inner_y0 = ring_y0 + RING
    diff_y0 = inner_y0 + RING_MARGIN
    outer = ring_outer(placed)
    inner = outer - RING

    stubs, top = [], diff_y0
    first = len(drawing.fingers)
    for segment, instances, x in placed:
        found, bar_top = segment.draw(drawing, x, diff_y0)
        stubs += found
        top = max(top, bar_top)
        for instance, finger in zip(instances, drawing.fingers[first:]):
            if instance:
                drawing.devices.append((instance, finger[3], finger[4], segment.width, segment.length))
        first = len(drawing.fingers)
    diff_top = diff_y0 + max(segment.width for segment, _, _ in placed)
    diff_x1 = inner - RING_MARGIN
    inner_y1 = top + RING_MARGIN
    ring_y1 = inner_y1 + RING
    up_y = [ring_y1 + 0.45 + TRACK_PITCH * index for index in range(up_count)]

    # implant the devices, and ring them with taps of the opposite implant
    device_implant, tap_implant = (NSDM, PSDM) if kind == "n" else (PSDM, NSDM)
    drawing.box(device_implant, -diff_x1 - 0.125, diff_y0 - 0.125, diff_x1 + 0.125, diff_top + 0.125)
    sides = [(-outer, ring_y0, outer, inner_y0), (-outer, inner_y1, outer, ring_y1),
             (-outer, ring_y0, -inner, ring_y1), (inner, ring_y0, outer, ring_y1)]
    for x0, y0, x1, y1 in sides:
        drawing.box(TAP, x0, y0, x1, y1)
        drawing.box(tap_implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "p":
        drawing.box(NWELL, -outer - 0.18, ring_y0 - 0.18, outer + 0.18, ring_y1 + 0.18)

    # contact the ring, with li along its centre line
    mid = RING / 2
    for y in (ring_y0 + mid, inner_y1 + mid):
        for xc in cut_centres(-outer, outer, CUT_PITCH, 0.12):
            drawing.square(LICON, xc, y, CUT)
        drawing.box(LI, -outer + 0.04, y - CUT / 2, outer - 0.04, y + CUT / 2)
    for x in (-outer + mid, inner + mid):
        for yc in cut_centres(inner_y0 + 0.2, inner_y1 - 0.2, CUT_PITCH, 0.0):
            drawing.square(LICON, x, yc, CUT)
        drawing.box(LI, x - CUT / 2, ring_y0 + 0.04, x + CUT / 2, ring_y1 - 0.04)
        drawing.square(MCON, x, ring_y0 + mid, CUT)
        stubs.append(("down", supply, x, ring_y0 + mid + CUT / 2 + 0.06))
    top_y = ring_y1 + 0.3 + TRACK_PITCH * up_count + 0.2
    return stubs, down_y, up_y, top_y, diff_y0


def draw_stubs(drawing, stubs, lane_of, wired, diffusion_y):
    """Run every stub of a wired net to its lane, and cover the contacts of the others"""
    for direction, net, x, end in stubs:
        if net not in wired:
            drawing.wire(net, MET1, x - STUB / 2, diffusion_y - 0.06, x + STUB / 2, end)
            continue
        y = lane_of[(direction, net, x)]
        if direction == "down":
            drawing.wire(net, MET1, x - STUB / 2, y - 0.075 - 0.085, x + STUB / 2, end)
        else:
            drawing.wire(net, MET1, x - STUB / 2, end, x + STUB / 2, y + 0.075 + 0.085)
        drawing.square(VIA1, x, y, 0.15)


def build():
    drawing = Drawing("comparator")

    # place the rows and plan their wiring
    rows = []
    for kind, supply, left in ROWS:
        placed = place_row(kind, supply, left)
        rows.append((kind, supply, placed, row_stubs(placed, supply)))
    wired, columns, lanes = plan(rows)

    # draw the rows from the bottom, each with its lanes below and above
    y = 0.0
    placed_lanes = []
    for index, (kind, supply, placed, _) in enumerate(rows):
        down_order, up_order = lanes[2 * index], lanes[2 * index + 1]
        stubs, down_y, up_y, y, diffusion_y = draw_row(drawing, kind, supply, placed, y, down_order, len(up_order))
        placed_lanes += [(2 * index, height, lane) for lane, height in zip(down_order, down_y)]
        placed_lanes += [(2 * index + 1, height, lane) for lane, height in zip(up_order, up_y)]

        # run each stub to the nearest lane that holds its net at its place
        lookup = {}
        row_top = max(down_y)
        for direction, net, x, _ in stubs:
            if net not in wired:
                continue
            group = 2 * index + (direction == "up")
            heights = [height for lane_group, height, lane in placed_lanes if lane_group == group
                       for name, x0, x1 in lane if name == net and x0 - 1e-6 <= x <= x1 + 1e-6]
            lookup[(direction, net, x)] = min(heights, key=lambda height: abs(height - row_top))
        draw_stubs(drawing, stubs, lookup, wired, diffusion_y)
        y += BAND_GAP

    # draw the tracks and drop them to their columns
    heights = {}
    for group, height, lane in placed_lanes:
        for net, x0, x1 in lane:
            drawing.wire(net, MET2, x0 - 0.3, height - TRACK / 2, x1 + 0.3, height + TRACK / 2)
            for x in columns.get(net, []):
                if x0 - 1e-6 <= x <= x1 + 1e-6:
                    drawing.square(VIA2, x, height, 0.2)
                    heights.setdefault(net, []).append(height)

    # Swap the lanes of each crossing pair at the axis, one net on met2 and the
    # other on met1. The nets trade layers from one row to the next, so that
    # neither carries more met1 in all.
    crossings = {}
    for group, height, lane in placed_lanes:
        for net, x0, x1 in lane:
            if x1 == -CROSSOVER:
                crossings.setdefault((group, net), [None, None])[0] = height
            elif x0 == CROSSOVER:
                crossings.setdefault((group, net), [None, None])[1] = height
    for (group, net), (left, right) in crossings.items():
        if net not in dict(PAIRS):
            continue
        over, under = (net, mirrored(net)) if group // 2 % 2 == 0 else (mirrored(net), net)
        over_left, over_right = crossings[(group, over)]
        under_left, under_right = crossings[(group, under)]
        middle = (left + right) / 2
        drawing.wire(over, MET2, -CROSSOVER, over_left - TRACK / 2, TRACK / 2, over_left + TRACK / 2)
        drawing.wire(over, MET2, -TRACK / 2, over_left - TRACK / 2, TRACK / 2, over_right + TRACK / 2)
        drawing.wire(over, MET2, -TRACK / 2, over_right - TRACK / 2, CROSSOVER, over_right + TRACK / 2)
        for x, height in ((-CROSSOVER, under_left), (CROSSOVER, under_right)):
            drawing.square(VIA1, x, height, 0.15)
            toward = 1 if height > middle else -1
            drawing.wire(under, MET1, x - STUB / 2, height + 0.16 * toward,
                         x + STUB / 2, middle - STUB / 2 * toward)
        drawing.wire(under, MET1, -CROSSOVER - STUB / 2, middle - STUB / 2,
                     CROSSOVER + STUB / 2, middle + STUB / 2)

    # draw the columns and label the ports on them
    for net, xs in columns.items():
        low, high = min(heights[net]) - COLUMN_END, max(heights[net]) + COLUMN_END
        if high - low < 1.0:
            high = low + 1.0
        for x in xs:
            drawing.wire(net, MET3, x - COLUMN / 2, low, x + COLUMN / 2, high)
            if net in PORTS:
                drawing.box(MET3_PIN, x - COLUMN / 2, low, x + COLUMN / 2, low + 2 * COLUMN_END)
    for net in PORTS:
        drawing.label(net, columns[net][0], min(heights[net]))

    library = gdstk.Library("comparator", unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    return library, drawing


def main():
    devices.write_cell(build, "comparator")


if __name__ == "__main__":
    main()
