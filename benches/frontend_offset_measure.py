"""Input-referred offset of the first integrator and the reach of its trim"""

import os
import sys

import spicedata
import waveform

CAPACITOR_RATIO = 2.0 / 10.0
CODES = 32
MID_CODE = 16

# drift window: x1 read in phase 1 of these cycles, integrations of 6 and 7
DRIFT_FROM = 6
DRIFT_TO = 8

# trim slots in the hold phase: cycle, then the codes of its slots after code 16
TRIM_SLOTS = {8: (0, 31, 15), 9: (17, 1, 2), 10: (4, 8)}
FIRST_SLOT_SHARE = 0.24
SLOT_SHARE = 0.08

# x1's common mode at the window and the slots, against the cycles after them
SETTLED_CYCLES = (11, 12)

# x1 is read in phase 1 ahead of the first slot, each slot's summing nodes just ahead of its end
X1_SHARE = 0.2
AHEAD_S = 8e-9


def cycle_starts(table):
    time = spicedata.column(table, "time")
    clock = spicedata.column(table, "v(clk)")
    edges = waveform.crossings(time, clock, max(clock) / 2)
    needed = max(SETTLED_CYCLES) + 1
    if len(edges) < needed:
        raise waveform.WaveformError(f"{len(edges)} clock edges, need {needed}")
    first = spicedata.column(table, "v(first)")[0]
    if abs(edges[DRIFT_FROM] - first) > 20e-9:
        raise waveform.WaveformError("clock edges do not line up with the bench's cycles")
    return edges


def differential(table, positive, negative, instant):
    time = spicedata.column(table, "time")
    return (waveform.value_at(time, spicedata.column(table, positive), instant)
            - waveform.value_at(time, spicedata.column(table, negative), instant))


def summing(table, instant):
    return differential(table, "v(xint1.sump)", "v(xint1.sumn)", instant)


def common_mode_error(table, edges, period):
    """Largest distance of x1's common mode over the window and slots from its later value"""
    time = spicedata.column(table, "time")
    positive = spicedata.column(table, "v(x1p)")
    negative = spicedata.column(table, "v(x1n)")

    def common(cycle):
        instant = edges[cycle] + X1_SHARE * period
        return (waveform.value_at(time, positive, instant) + waveform.value_at(time, negative, instant)) / 2

    settled = sum(common(cycle) for cycle in SETTLED_CYCLES) / len(SETTLED_CYCLES)
    return max(abs(common(cycle) - settled) for cycle in range(DRIFT_FROM, max(TRIM_SLOTS) + 1))


def trim_shifts(table, edges, period):
    """Summing-node move of each code against code 16 in the same hold phase"""
    shifts = {}
    for cycle, codes in TRIM_SLOTS.items():
        ends = [edges[cycle] + (FIRST_SLOT_SHARE + SLOT_SHARE * slot) * period - AHEAD_S
                for slot in range(len(codes) + 1)]
        reference = summing(table, ends[0])
        for code, instant in zip(codes, ends[1:]):
            shifts.setdefault(code, []).append(summing(table, instant) - reference)
    return {code: sum(values) / len(values) for code, values in shifts.items()}


def spare_codes(offset, step):
    """Codes between the cancelling code and the nearer end of the range

    The step is read at the summing nodes. Referred to the input it is larger by
    the top plates' parasitic capacitance over Cs1, so the count is on the safe side.
    """
    if step == 0:
        raise waveform.WaveformError("trim does not move the offset")
    cancelling = MID_CODE - offset / step
    return min(cancelling, CODES - 1 - cancelling)


def trim_bits(shift):
    """Signed move of the offset when each bit of the trim code goes from 0 to 1

    Code 16 (bit 4 alone) is the reference, so bit 4's move is the negative
    of code 0's and the lower bits are read against code 0.
    """
    bits = [shift[1 << bit] - shift[0] for bit in range(4)]
    bits.append(-shift[0])
    return bits


def measure_with_bits(table):
    """The figures, and the signed move of each trim bit in volts"""
    edges = cycle_starts(table)
    period = (edges[DRIFT_TO] - edges[DRIFT_FROM]) / (DRIFT_TO - DRIFT_FROM)

    drift = (differential(table, "v(x1p)", "v(x1n)", edges[DRIFT_TO] + X1_SHARE * period)
             - differential(table, "v(x1p)", "v(x1n)", edges[DRIFT_FROM] + X1_SHARE * period))
    offset = drift / ((DRIFT_TO - DRIFT_FROM) * CAPACITOR_RATIO)
    ota = sum(summing(table, edges[cycle + 1] - AHEAD_S)
              for cycle in range(DRIFT_FROM, DRIFT_TO)) / (DRIFT_TO - DRIFT_FROM)

    shift = trim_shifts(table, edges, period)
    step = (shift[31] - shift[0]) / (CODES - 1)
    figures = {
        "offset_mv": 1e3 * offset,
        "ota_offset_mv": 1e3 * ota,
        "switch_offset_mv": 1e3 * (offset - ota),
        "trim_step_mv": 1e3 * abs(step),
        "mid_step_mv": 1e3 * abs(shift[17] - shift[15]) / 2,
        "range_low_mv": 1e3 * min(offset + shift[0], offset + shift[31]),
        "range_high_mv": 1e3 * max(offset + shift[0], offset + shift[31]),
        "spare_codes": spare_codes(offset, step),
        "x1_cm_error_mv": 1e3 * common_mode_error(table, edges, period),
    }
    bits = trim_bits(shift)
    for bit, move in enumerate(bits):
        figures[f"bit{bit}_mv"] = 1e3 * abs(move)
    return figures, offset, bits


def measure(table):
    return measure_with_bits(table)[0]


def main():
    path = os.path.join(spicedata.run_dir(), "frontend_offset.txt")
    print(f"reading {path}")
    return spicedata.report("frontend_offset", lambda: measure(spicedata.read_table(path)))


if __name__ == "__main__":
    sys.exit(main())
