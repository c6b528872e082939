"""Bitstream mean and supply current of the modulator bench"""

import os
import sys

import spicedata
import waveform

RESET_CYCLES = 16
DISCARDED_CYCLES = 32
COUNTED_CYCLES = 256

# bs changes within 50 ns of the rising edge, so sample it late in the cycle
SAMPLE_SHARE = 0.75


def bitstream(time, clock, bits, supply):
    """Bits of the counted window, one per clock cycle, and the window's edges"""
    edges = waveform.crossings(time, clock, supply / 2)
    first = RESET_CYCLES + DISCARDED_CYCLES
    needed = first + COUNTED_CYCLES + 1
    if len(edges) < needed:
        raise waveform.WaveformError(f"{len(edges)} clock edges, need {needed}")
    period = (edges[needed - 1] - edges[first]) / COUNTED_CYCLES

    sampled = []
    for cycle in range(first, first + COUNTED_CYCLES):
        level = waveform.value_at(time, bits, edges[cycle] + SAMPLE_SHARE * period)
        if 0.1 * supply < level < 0.9 * supply:
            raise waveform.WaveformError(f"bs at {level:.3f} V in cycle {cycle}, not a logic level")
        sampled.append(1 if level > supply / 2 else 0)
    return sampled, edges[first], edges[needed - 1]


def measure(table):
    time = spicedata.column(table, "time")
    supply = max(spicedata.column(table, "v(vdd)"))
    bits, start, stop = bitstream(time, spicedata.column(table, "v(clk)"),
                                  spicedata.column(table, "v(bs)"), supply)
    mean = sum(2 * bit - 1 for bit in bits) / len(bits)
    target = spicedata.column(table, "v(fs)")[-1]
    current = -waveform.average(time, spicedata.column(table, "i(vdd)"), start, stop)
    return {
        "bitstream_mean": mean,
        "mean_error_pct": 100 * abs(mean - target),
        "idd_ua": current * 1e6,
    }


def main():
    path = os.path.join(spicedata.run_dir(), "modulator.txt")
    print(f"reading {path}")
    return spicedata.report("modulator", lambda: measure(spicedata.read_table(path)))


if __name__ == "__main__":
    sys.exit(main())
