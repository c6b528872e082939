#!/usr/bin/env python3
"""OTA gain and loop-gain figures"""

import argparse
import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from spicedata import SpiceDataError, column, read_table, report, run_dir  # noqa: E402

SWING_V = 0.5
CM_LIMIT_V = 0.010
INJECTED_CURRENT = 1.0


class MeasureError(SpiceDataError):
    pass


def check_common_mode(errors):
    """Largest distance of the output common mode from vcm_out, in volts"""
    if not errors:
        raise MeasureError("no common-mode values")
    worst = max(abs(value) for value in errors)
    if worst > CM_LIMIT_V:
        raise MeasureError(f"output common mode {worst * 1e3:.2f} mV from vcm_out")
    return worst


def least_gain(vout, vsum, swing=SWING_V):
    """Least incremental gain dvout/dvsum over segments that reach into |vout| <= swing"""
    if len(vout) != len(vsum) or len(vout) < 2:
        raise MeasureError("sweep too short")
    gains = []
    for index in range(len(vout) - 1):
        low, high = sorted((vout[index], vout[index + 1]))
        if high <= -swing or low >= swing:
            continue
        step = vsum[index + 1] - vsum[index]
        if step == 0:
            raise MeasureError(f"flat summing node at point {index}")
        gains.append((vout[index + 1] - vout[index]) / step)
    if not gains:
        raise MeasureError("sweep does not reach the swing window")
    if min(vout) > -swing or max(vout) < swing:
        raise MeasureError(f"sweep covers {min(vout):.3f} to {max(vout):.3f} V, not +-{swing} V")
    if any(gain <= 0 for gain in gains):
        raise MeasureError("gain changes sign inside the swing window")
    return min(gains)


def input_offset(vout, vsum, gain):
    """Input-referred offset of one operating point, from vout = gain (vsum + offset)"""
    return vout / gain - vsum


def loop_gain(vforward, vreturn, ireturn, injected=INJECTED_CURRENT):
    """Loop gain from a voltage injection and a current injection at the same break"""
    result = []
    for forward, back, current in zip(vforward, vreturn, ireturn):
        voltage_ratio = -back / forward
        current_ratio = current / (injected - current)
        result.append((voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2))
    return result


def phase_margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency in Hz"""
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise MeasureError("loop gain too short")
    if abs(gain[0]) <= 1:
        raise MeasureError("loop gain below unity at the lowest frequency")
    if gain[0].real <= 0:
        raise MeasureError("loop gain is not negative feedback at the lowest frequency")

    # unwrap the phase from the lowest frequency up
    phases = [cmath.phase(gain[0])]
    for value in gain[1:]:
        step = cmath.phase(value) - phases[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phases.append(phases[-1] + step)

    for index in range(len(gain) - 1):
        above, below = abs(gain[index]), abs(gain[index + 1])
        if above >= 1 > below:
            fraction = math.log(above) / (math.log(above) - math.log(below))
            log_f = math.log(frequency[index]) + fraction * (
                math.log(frequency[index + 1]) - math.log(frequency[index]))
            phase = phases[index] + fraction * (phases[index + 1] - phases[index])
            return 180 + math.degrees(phase), math.exp(log_f)
    raise MeasureError("loop gain does not cross unity")


def measure_gain(name, folder, trim):
    table = read_table(os.path.join(folder, f"{name}_gain.txt"))
    vout = column(table, "vout")
    vsum = column(table, "vsum")
    worst_cm = check_common_mode(column(table, "cm"))
    gain = least_gain(vout, vsum)
    figures = {"out_cm_mv": worst_cm * 1e3, "gain_min_db": 20 * math.log10(gain)}

    if trim:
        offsets = []
        for code in (15, 17):
            point = read_table(os.path.join(folder, f"{name}_trim{code}.txt"))
            check_common_mode(column(point, "cm"))
            offsets.append(input_offset(column(point, "vout")[0], column(point, "vsum")[0], gain))
        figures["trim_step_mv"] = (offsets[1] - offsets[0]) / 2 * 1e3
    return figures


def phase_loops(voltages, currents):
    """Loop gain, phase margin and crossover of phases 1 and 2 from the two injections"""
    frequency = [value.real for value in column(voltages, "frequency")]
    if [value.real for value in column(currents, "frequency")] != frequency:
        raise MeasureError("the two injections used different frequencies")
    loops = []
    for phase in (1, 2):
        gain = loop_gain(column(voltages, f"vf{phase}"), column(voltages, f"vr{phase}"),
                         column(currents, f"ir{phase}"))
        loops.append((gain, *phase_margin(frequency, gain)))
    return loops


def measure_loop(name, folder):
    point = read_table(os.path.join(folder, f"{name}_loop_dc.txt"))
    worst_cm = max(check_common_mode(column(point, "cm1")), check_common_mode(column(point, "cm2")))
    voltages = read_table(os.path.join(folder, f"{name}_loop_v.txt"))
    currents = read_table(os.path.join(folder, f"{name}_loop_i.txt"))

    figures = {"out_cm_mv": worst_cm * 1e3}
    for phase, (_, margin, unity) in enumerate(phase_loops(voltages, currents), start=1):
        figures[f"pm{phase}_deg"] = margin
        figures[f"fu{phase}_mhz"] = unity / 1e6
    figures["pm_deg"] = min(figures["pm1_deg"], figures["pm2_deg"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("gain", "loop"))
    parser.add_argument("name", help="file prefix that the deck wrote, for example ota1")
    parser.add_argument("--trim", action="store_true", help="also read the trim code 15 and 17 points")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR or the working folder)")
    args = parser.parse_args(argv)
    folder = args.dir or run_dir()

    print(f"measuring {args.kind} of {args.name} in {folder}", file=sys.stderr)
    if args.kind == "gain":
        return report(f"{args.name} gain", lambda: measure_gain(args.name, folder, args.trim), digits=4)
    return report(f"{args.name} loop", lambda: measure_loop(args.name, folder), digits=4)


if __name__ == "__main__":
    sys.exit(main())
