#!/usr/bin/env python3
"""Transmission gate on-resistance and settling share of a phase"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicedata import SpiceDataError, column, read_table, report, run_dir  # noqa: E402

PHASE = 488e-9
LEVEL_LOW = 0.4
LEVEL_HIGH = 1.4


def resistances(table, plus, minus, current):
    """Return (level, ohms) for each point of a DC sweep"""
    levels = column(table, plus)
    lows = column(table, minus)
    currents = column(table, current)
    points = []
    for level, low, amps in zip(levels, lows, currents):
        drop = level - low
        if drop == 0 or amps == 0:
            raise SpiceDataError(f"no drop or no current at level {level:.3f} V")
        points.append((level, abs(drop / amps)))
    return points


def worst_resistance(points, low=LEVEL_LOW, high=LEVEL_HIGH):
    """Largest resistance over the levels from low to high, which the sweep must cover"""
    levels = [level for level, _ in points]
    if not levels or min(levels) > low + 1e-6 or max(levels) < high - 1e-6:
        raise SpiceDataError(f"sweep does not cover {low} to {high} V")
    inside = [ohms for level, ohms in points if low - 1e-6 <= level <= high + 1e-6]
    return max(inside)


def capacitance(table, drive, current):
    """Capacitance from one AC point: imaginary current over 2 pi f V"""
    frequency = column(table, "frequency")[0]
    volts = column(table, drive)[0]
    amps = column(table, current)[0]
    frequency = abs(frequency.real if isinstance(frequency, complex) else frequency)
    amps = complex(amps)
    if frequency == 0 or abs(volts) == 0:
        raise SpiceDataError("no frequency or no drive in the capacitor run")
    farads = abs(amps.imag) / (2 * math.pi * frequency * abs(volts))
    if farads == 0:
        raise SpiceDataError("no capacitor current")
    return farads


def measure(directory):
    sweep = read_table(os.path.join(directory, "tgate_dc.txt"))
    single = worst_resistance(resistances(sweep, "v(sa)", "v(sb)", "i(vsingle)"))
    chain = worst_resistance(resistances(sweep, "v(ca)", "v(cb)", "i(vchain)"))
    farads = capacitance(read_table(os.path.join(directory, "tgate_cap.txt")),
                         "v(cap_in)", "i(vcapsense)")
    return {
        "ron_max_kohm": single / 1e3,
        "chain_max_kohm": chain / 1e3,
        "cs1_pf": farads * 1e12,
        "tau_frac": chain * farads / PHASE,
    }


def main():
    directory = run_dir()
    print(f"reading the tgate sweep in {directory}", file=sys.stderr)
    return report("tgate_measure", lambda: measure(directory), digits=4)


if __name__ == "__main__":
    sys.exit(main())
