#!/usr/bin/env python3
"""Clock generator non-overlap, delay, early lead, DAC selection and supply current"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicedata import SpiceDataError, column, read_table, report, run_dir  # noqa: E402
from waveform import average, crossings  # noqa: E402

SETTLE = 1.5e-6
PERIODS = 6

# each phase is on while its true output is high and its complement low
PHASE1 = [("v(p1)", True), ("v(p1b)", False), ("v(p1e)", True), ("v(p1eb)", False)]
PHASE2 = [("v(p2)", True), ("v(p2b)", False), ("v(p2e)", True), ("v(p2eb)", False)]
MAIN1 = [("v(p1)", True), ("v(p1b)", False)]
EARLY1 = [("v(p1e)", True), ("v(p1eb)", False)]
MAIN2 = [("v(p2)", True), ("v(p2b)", False)]
EARLY2 = [("v(p2e)", True), ("v(p2eb)", False)]
SELECT_UP = [("v(dp2)", True), ("v(dp2b)", False)]
SELECT_DOWN = [("v(dn2)", True), ("v(dn2b)", False)]


def level_at(times, values, moment):
    """Value at a moment, from the nearest earlier sample"""
    for index in range(1, len(times)):
        if times[index] > moment:
            return values[index - 1]
    return values[-1]


class Waves:
    def __init__(self, table):
        self.table = table
        self.times = column(table, "time")
        supply = column(table, "v(vdd_gen)")
        self.half = 0.5 * max(supply)
        if self.half <= 0:
            raise SpiceDataError("no supply in the waveforms")

    def edge(self, name, turning_on, start, stop):
        """First crossing of name that turns its switch on or off between start and stop"""
        signal, true_side = name
        rising = turning_on == true_side
        for moment in crossings(self.times, column(self.table, signal), self.half, rising):
            if start < moment < stop:
                return moment
        return None

    def edges(self, group, turning_on, start, stop):
        found = [self.edge(name, turning_on, start, stop) for name in group]
        missing = [name for name, moment in zip(group, found) if moment is None]
        if missing:
            names = ", ".join(signal for signal, _ in missing)
            raise SpiceDataError(f"no edge of {names} between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        return found

    def high(self, signal, moment):
        return level_at(self.times, column(self.table, signal), moment) > self.half


def clock_edges(waves):
    clock = column(waves.table, "v(clk)")
    rising = [t for t in crossings(waves.times, clock, waves.half, True) if t > SETTLE]
    falling = [t for t in crossings(waves.times, clock, waves.half, False) if t > SETTLE]
    return rising, falling


def select_group(waves, start, stop):
    """Edges of the DAC select pairs that turn on in this phase 2, and whether the choice is wrong"""
    up = all(waves.edge(name, True, start, stop) is not None for name in SELECT_UP)
    down = all(waves.edge(name, True, start, stop) is not None for name in SELECT_DOWN)
    wanted_up = waves.high("v(y)", start) and not waves.high("v(rst)", start)
    group = (SELECT_UP if up else []) + (SELECT_DOWN if down else [])
    return group, up == down or up != wanted_up


def measure(table):
    waves = Waves(table)
    rising, falling = clock_edges(waves)
    if len(rising) < PERIODS or len(falling) < PERIODS:
        raise SpiceDataError(f"only {len(rising)} rising and {len(falling)} falling clock edges after settling")

    gaps, leads, delays = [], [], []
    comparator_delays = []
    select_errors = 0
    half_period = min(abs(b - a) for a, b in zip(rising, falling))
    for start in rising:
        stop = start + half_period
        # phase 2 group turns off, phase 1 group turns on
        previous = [t for t in falling if t < start]
        if not previous:
            continue
        select, _ = select_group(waves, previous[-1], start)
        off = waves.edges(PHASE2 + select, False, start, stop)
        on = waves.edges(PHASE1, True, start, stop)
        gaps.append(min(on) - max(off))
        leads.append(min(waves.edges(MAIN2, False, start, stop))
                     - max(waves.edges(EARLY2, False, start, stop)))
        delays.append(max(off + on) - start)
        comparator_delays.append(waves.edges([("v(clk_cmp)", True)], True, start, stop)[0] - start)
    for start in falling:
        stop = start + half_period
        select, wrong = select_group(waves, start, stop)
        select_errors += wrong
        off = waves.edges(PHASE1, False, start, stop)
        on = waves.edges(PHASE2 + select, True, start, stop)
        gaps.append(min(on) - max(off))
        leads.append(min(waves.edges(MAIN1, False, start, stop))
                     - max(waves.edges(EARLY1, False, start, stop)))
        delays.append(max(off + on) - start)
    if not gaps:
        raise SpiceDataError("no complete clock cycle to measure")

    stop = rising[0] + PERIODS * (rising[1] - rising[0])
    current = average(waves.times, column(table, "i(vgen)"), rising[0], stop)
    return {
        "nonoverlap_ns": min(gaps) * 1e9,
        "delay_ns": max(delays) * 1e9,
        "early_ns": min(leads) * 1e9,
        "cmp_delay_ns": max(comparator_delays) * 1e9,
        "select_errors": select_errors,
        "idd_ua": abs(current) * 1e6,
    }


def main():
    directory = run_dir()
    print(f"reading the clock generator waveforms in {directory}", file=sys.stderr)
    return report("clkgen_measure", lambda: measure(read_table(os.path.join(directory, "clkgen.txt"))), digits=4)


if __name__ == "__main__":
    sys.exit(main())
