"""Second OTA's saturation margins after reset"""

import os
import sys

import spicedata
import waveform

# each phase is read this long before its early phase falls, clear of the switching steps
SAMPLE_AHEAD_S = 10e-9

# the record must run this many cycles past the release, so the settled margin is seen
LEAST_CYCLES = 16

PAIR = ("inp", "inn")
CASCODES = ("cnp", "cnn")


def phase_ends(time, phase, start):
    """Falling edges of one early phase after start"""
    level = (max(phase) + min(phase)) / 2
    return [edge for edge in waveform.crossings(time, phase, level, rising=False) if edge > start]


def cycles_after(table, release):
    """(phase 1 end, phase 2 end) of every whole cycle after the release"""
    time = spicedata.column(table, "time")
    ends1 = phase_ends(time, spicedata.column(table, "v(p1e)"), release + SAMPLE_AHEAD_S)
    ends2 = phase_ends(time, spicedata.column(table, "v(p2e)"), release + SAMPLE_AHEAD_S)
    cycles = []
    for end2 in ends2:
        earlier = [end1 for end1 in ends1 if end1 < end2]
        if not earlier:
            continue
        end1 = earlier[-1]
        if cycles and end1 <= cycles[-1][1]:
            raise waveform.WaveformError(f"phase 1 does not end between the phase 2 ends near {end2:.4g} s")
        cycles.append((end1, end2))
    if len(cycles) < LEAST_CYCLES:
        raise waveform.WaveformError(f"{len(cycles)} cycles after the release, fewer than {LEAST_CYCLES}")
    return cycles


def margin(table, devices, instant):
    """Least vds - vdsat of the devices at one instant, in volts"""
    time = spicedata.column(table, "time")
    return min(waveform.value_at(time, spicedata.column(table, f"vds_{name}"), instant)
               - waveform.value_at(time, spicedata.column(table, f"vdsat_{name}"), instant)
               for name in devices)


def cycle_margins(table, devices, cycles):
    """Least margin of each cycle over both phase ends"""
    return [min(margin(table, devices, end - SAMPLE_AHEAD_S) for end in cycle) for cycle in cycles]


def measure(table):
    release = spicedata.column(table, "v(release)")[0]
    time = spicedata.column(table, "time")
    if not time[0] < release < time[-1]:
        raise waveform.WaveformError(f"release at {release:.4g} s lies outside the record")
    cycles = cycles_after(table, release)

    pair = cycle_margins(table, PAIR, cycles)
    cascodes = cycle_margins(table, CASCODES, cycles)
    if pair[-1] < 0:
        print("the input pair is still in triode at the end of the record", file=sys.stderr)
    return {
        "triode_cycles": sum(1 for value in pair if value < 0),
        "margin_min_mv": 1e3 * min(pair),
        "margin_settled_mv": 1e3 * pair[-1],
        "cascode_triode_cycles": sum(1 for value in cascodes if value < 0),
        "cascode_margin_min_mv": 1e3 * min(cascodes),
        "cycles": len(cycles),
    }


def main():
    path = os.path.join(spicedata.run_dir(), "ota2_reset.txt")
    print(f"reading {path}")
    return spicedata.report("ota2 reset", lambda: measure(spicedata.read_table(path)), digits=4)


if __name__ == "__main__":
    sys.exit(main())
