#!/usr/bin/env python3
"""vcm_in buffer loop-gain figures"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from ota_measure import MeasureError, phase_loops  # noqa: E402
from spicedata import column, read_table, report, run_dir  # noqa: E402

PREFIX = "vcm_buffer_loop"

# a copy whose output sits this far from its reference has not closed its loop
OFFSET_LIMIT_V = 0.020


def check_offsets(offsets):
    """Largest distance of a copy's output from the reference, in volts"""
    if not offsets:
        raise MeasureError("no offset values")
    worst = max(abs(value) for value in offsets)
    if worst > OFFSET_LIMIT_V:
        raise MeasureError(f"buffer output {worst * 1e3:.1f} mV from its reference")
    return worst


def measure(folder):
    point = read_table(os.path.join(folder, f"{PREFIX}_dc.txt"))
    offset = check_offsets(column(point, "offset1") + column(point, "offset2"))
    voltages = read_table(os.path.join(folder, f"{PREFIX}_v.txt"))
    currents = read_table(os.path.join(folder, f"{PREFIX}_i.txt"))

    # both phases, the lower margin is the figure
    figures = {"offset_mv": offset * 1e3}
    results = []
    for phase, (gain, margin, unity) in enumerate(phase_loops(voltages, currents), start=1):
        figures[f"pm{phase}_deg"] = margin
        figures[f"fu{phase}_mhz"] = unity / 1e6
        figures[f"gain{phase}_db"] = 20 * math.log10(abs(gain[0]))
        results.append((margin, unity))
    margin, unity = min(results)
    figures["pm_deg"] = margin
    figures["fu_mhz"] = unity / 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR or the working folder)")
    args = parser.parse_args(argv)
    folder = args.dir or run_dir()
    print(f"measuring the vcm_in buffer loop in {folder}", file=sys.stderr)
    return report("vcm_in buffer loop", lambda: measure(folder), digits=4)


if __name__ == "__main__":
    sys.exit(main())
