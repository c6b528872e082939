"""Comparator offset from the dither of a tracking loop"""

import os
import sys

import spicedata
import waveform

# the fine steps start with cycle 16 and reach the switching point by cycle 20;
# the dither is averaged over the last 24
AVERAGED = 24
FINE_FROM = 20

# each decision is held until the end of its cycle
HOLD_SHARE = 0.9


def decisions(table):
    """Input difference at each rising clock edge, and the decision held after it"""
    time = spicedata.column(table, "time")
    clock = spicedata.column(table, "v(clk)")
    edges = waveform.crossings(time, clock, max(clock) / 2)
    if len(edges) < 3:
        raise waveform.WaveformError(f"{len(edges)} clock edges")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    supply = max(clock)
    found = []
    for edge in edges:
        hold = edge + HOLD_SHARE * period
        if hold > time[-1]:
            break
        difference = (waveform.value_at(time, spicedata.column(table, "v(inp)"), edge)
                      - waveform.value_at(time, spicedata.column(table, "v(inn)"), edge))
        high = waveform.value_at(time, spicedata.column(table, "v(outp)"), hold)
        low = waveform.value_at(time, spicedata.column(table, "v(outn)"), hold)
        if not (high > 0.9 * supply and low < 0.1 * supply or high < 0.1 * supply and low > 0.9 * supply):
            raise waveform.WaveformError(f"outputs at {high:.3f} and {low:.3f} V after the edge at {edge:.4g} s")
        found.append((difference, high > low))
    return found


def dither_mean(steps):
    """Mean input of the last decisions, which must lie on both sides of the switching point"""
    if len(steps) < FINE_FROM + AVERAGED:
        raise waveform.WaveformError(f"{len(steps)} decisions, need {FINE_FROM + AVERAGED}")
    last = steps[-AVERAGED:]
    highs = sum(1 for _, decision in last if decision)
    if highs == 0 or highs == len(last):
        raise waveform.WaveformError("the loop has not reached the switching point")
    return sum(difference for difference, _ in last) / len(last)


def measure(table):
    return {"offset_mv": 1e3 * dither_mean(decisions(table))}


def main():
    path = os.path.join(spicedata.run_dir(), "comparator_offset.txt")
    print(f"reading {path}")
    return spicedata.report("comparator_offset", lambda: measure(spicedata.read_table(path)))


if __name__ == "__main__":
    sys.exit(main())
