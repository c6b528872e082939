"""Start-up time of the modulator's common-mode loops"""

import os
import sys

import spicedata
import waveform

WINDOW_V = 0.025

# the outputs are sampled at the end of phase 1, clear of switching steps
SAMPLE_AHEAD_S = 20e-9

# settled means inside the window for at least this many cycles to the end
LEAST_SETTLED_CYCLES = 10


def ramp_end(time, supply):
    """First instant at which the supply reaches 99.9% of its final value"""
    final = supply[-1]
    for instant, level in zip(time, supply):
        if level >= 0.999 * final:
            return instant
    raise waveform.WaveformError("the supply never reaches its final value")


def settle_time(instants, deviations):
    """Start of the last stretch in which every deviation stays inside the window"""
    inside_from = None
    for instant, deviation in zip(instants, deviations):
        if abs(deviation) > WINDOW_V:
            inside_from = None
        elif inside_from is None:
            inside_from = instant
    settled = sum(1 for instant in instants if inside_from is not None and instant >= inside_from)
    if inside_from is None or settled < LEAST_SETTLED_CYCLES:
        raise waveform.WaveformError("the common modes do not stay inside the window")
    return inside_from


def measure(table):
    time = spicedata.column(table, "time")
    supply = spicedata.column(table, "v(vdd)")
    start = ramp_end(time, supply)
    columns = {name: spicedata.column(table, f"v(xdut.{name})")
               for name in ("x1p", "x1n", "x2p", "x2n", "vcm_out")}

    # sample every cycle after the ramp
    falling = [edge for edge in waveform.crossings(time, spicedata.column(table, "v(clk)"),
                                                   supply[-1] / 2, rising=False)
               if edge - SAMPLE_AHEAD_S > start]
    instants, deviations = [], []
    for edge in falling:
        instant = edge - SAMPLE_AHEAD_S
        sample = {name: waveform.value_at(time, wave, instant) for name, wave in columns.items()}
        first = (sample["x1p"] + sample["x1n"]) / 2 - sample["vcm_out"]
        second = (sample["x2p"] + sample["x2n"]) / 2 - sample["vcm_out"]
        instants.append(instant)
        deviations.append(max(first, second, key=abs))

    settled = settle_time(instants, deviations)
    return {"settle_us": max(0.0, settled - start) * 1e6,
            "final_cm_error_mv": 1e3 * max(abs(value) for value in deviations[-LEAST_SETTLED_CYCLES:])}


def main():
    path = os.path.join(spicedata.run_dir(), "startup.txt")
    print(f"reading {path}")
    return spicedata.report("startup", lambda: measure(spicedata.read_table(path)))


if __name__ == "__main__":
    sys.exit(main())
