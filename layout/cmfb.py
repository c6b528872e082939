"""Common-mode feedback of the drawn OTAs"""

from devices import CAPM, MET3, MET4, TRACK_PITCH, VIA2, VIA3

# one cap_mim_m3_1 unit of the CMFB
CAP_SIDE = 7.75
CAP_PITCH = CAP_SIDE + 0.28 + 4.9
CAP_ROW_GAP = 2.0
CAP_X0 = 2.0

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
