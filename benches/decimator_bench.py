#!/usr/bin/env python3
"""Self-checking bench of the sinc3 decimator against its reference"""

import argparse
import os
import random
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import decimation  # noqa: E402
import sinc3_reference  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = "rtl/sinc3.sv"
SOURCES = ["rtl/clock_gate.sv", RTL, "benches/decimate.sv"]
MODEL_RUN = os.path.join(ROOT, "build", "model", "model_run")
PARAMS = os.path.join(ROOT, "tests", "cases", "model_typical.txt")

OSR_CODES = {64: 0, 128: 1, 256: 2}

# a calibration holds cal_short high for 20,896 cycles after reset
CALIBRATION_CYCLES = 20896

# the model's -6 dBFS sine: 0.4 V against the 0.8 V full scale, on bin 67 of 2^16
MODEL_CYCLES = 8192
MODEL_AMPLITUDE_V = 0.4
MODEL_FULL_SCALE_V = 0.8
MODEL_BIN = 67
MODEL_RECORD = 1 << 16

SHOWN_MISMATCHES = 5
RUN_TIMEOUT_S = 120

# Cases whose mismatches are known RTL behaviour that stays, kept in the run
LISTED = {}


class BenchError(Exception):
    pass


# --- Stimulus ----------------------------------------------------------------------

def random_bits(count, seed, ones=0.5):
    generator = random.Random(seed)
    return [1 if generator.random() < ones else 0 for _ in range(count)]


def word_schedule(lengths, tail):
    """osr steps that give words of the listed lengths after the first, then the last length for tail cycles

    The length of the next word is taken from osr in the cycle before a
    boundary, so each word's code is set from the boundary before.
    """
    changes = {}
    end = sinc3_reference.RESET_LENGTH
    changes[0] = OSR_CODES[lengths[0]]
    for index, length in enumerate(lengths):
        following = lengths[min(index + 1, len(lengths) - 1)]
        changes[end] = OSR_CODES[following]
        end += length
    return changes, end + tail


def model_bits(work, binary, params):
    """The model's bitstream of the -6 dBFS sine, noise on, seed 1"""
    if not os.path.isfile(binary):
        raise BenchError(f"missing {os.path.relpath(binary, ROOT)}: run make model first")
    record = os.path.join(work, "model_record.txt")
    command = [binary, f"+params={params}", "+noise=1", "+seed=1", f"+cycles={MODEL_CYCLES}",
               f"+amplitude={MODEL_AMPLITUDE_V}", f"+bin={MODEL_BIN}", f"+record={MODEL_RECORD}", f"+out={record}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    if result.returncode != 0:
        raise BenchError(f"model_run failed: {(result.stderr or result.stdout).strip()[-400:]}")
    bits = []
    with open(record) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 3 or fields[0] not in ("0", "1"):
                raise BenchError(f"{record} line {number}: expected 'bs x1 x2', found {line.strip()!r}")
            bits.append(int(fields[0]))
    if len(bits) != MODEL_CYCLES:
        raise BenchError(f"{record} holds {len(bits)} cycles, expected {MODEL_CYCLES}")
    return bits


def cases(model=None):
    """Every case as a name and its rows; model gives the model's bits, or leaves that case out"""
    listed = []

    # Model's sine at the reset length
    if model is not None:
        listed.append(("model_sine", decimation.stimulus(model(), osr=1)))

    # Random streams at every osr code, and a biased one
    for code in range(4):
        listed.append((f"random_osr{code:02b}", decimation.stimulus(random_bits(4096, 100 + code), osr=code)))
    listed.append(("biased_256", decimation.stimulus(random_bits(4096, 110, ones=0.9), osr=2)))

    # Full-scale words and alternating bits
    for length, count in ((64, 1024), (128, 1024), (256, 2048)):
        code = OSR_CODES[length]
        listed.append((f"ones_{length}", decimation.stimulus([1] * count, osr=code)))
        listed.append((f"zeros_{length}", decimation.stimulus([0] * count, osr=code)))
    for length in (128, 256):
        listed.append((f"alternating_{length}", decimation.stimulus([cycle % 2 for cycle in range(2048)], osr=OSR_CODES[length])))

    # osr changes in mid-word, and at the cycles either side of a boundary at 1024
    for seed, (first, second, at, count) in enumerate(((128, 64, 1000, 3000), (64, 256, 1000, 4000),
                                                       (256, 128, 2000, 3500)), 120):
        changes = {0: OSR_CODES[first], at: OSR_CODES[second]}
        listed.append((f"osr_{first}_to_{second}", decimation.stimulus(random_bits(count, seed), osr=changes)))
    listed.append(("osr_before_boundary", decimation.stimulus(random_bits(2500, 123), osr={0: 1, 1023: 0})))
    listed.append(("osr_at_boundary", decimation.stimulus(random_bits(2500, 124), osr={0: 1, 1024: 0})))
    listed.append(("osr_glitch_mid_word", decimation.stimulus(random_bits(2500, 125), osr={0: 1, 1000: 2, 1010: 1})))
    listed.append(("osr_glitch_before_boundary", decimation.stimulus(random_bits(2500, 126), osr={0: 1, 1023: 0, 1024: 1})))
    listed.append(("osr_same_length", decimation.stimulus(random_bits(2500, 127), osr={0: 1, 1000: 3, 1600: 1})))

    # Lengths alternating on consecutive words, then held
    changes, count = word_schedule([128, 64, 128, 64, 256, 64, 256, 128, 128, 128, 128, 128], 200)
    listed.append(("osr_alternating", decimation.stimulus(random_bits(count, 128), osr=changes)))

    # Reset in mid-word, at a boundary, and held across one
    listed.append(("reset_pulse_1", decimation.stimulus(random_bits(3000, 130), reset=[700])))
    listed.append(("reset_pulse_3", decimation.stimulus(random_bits(3000, 131), reset=range(700, 703))))
    listed.append(("reset_at_boundary", decimation.stimulus(random_bits(3000, 132), reset=[1024])))
    listed.append(("reset_across_boundary", decimation.stimulus(random_bits(3000, 133), reset=range(1010, 1041))))
    listed.append(("reset_pulse_256", decimation.stimulus(random_bits(4000, 134), osr=2, reset=[1500])))

    # Calibration after reset, then a recal in mid-word
    count = CALIBRATION_CYCLES + 6000
    recal = {0: 1, CALIBRATION_CYCLES: 0, CALIBRATION_CYCLES + 2000: 1, CALIBRATION_CYCLES + 4500: 0}
    listed.append(("calibration_recal", decimation.stimulus(random_bits(count, 140, ones=0.52), cal_short=recal)))

    # lp changes while converting and while shorted
    shorted = {0: 0, 500: 1, 1500: 0}
    listed.append(("lp_pulse", decimation.stimulus(random_bits(2500, 150), lp={0: 0, 1000: 1, 1001: 0})))
    listed.append(("lp_step", decimation.stimulus(random_bits(2500, 151), lp={0: 0, 1000: 1})))
    listed.append(("lp_pulse_shorted", decimation.stimulus(random_bits(2500, 152), cal_short=shorted, lp={0: 0, 1000: 1, 1001: 0})))
    listed.append(("lp_step_shorted", decimation.stimulus(random_bits(2500, 153), cal_short=shorted, lp={0: 0, 1000: 1})))
    listed.append(("lp_before_boundary", decimation.stimulus(random_bits(2500, 154), lp={0: 0, 1023: 1})))
    listed.append(("lp_high_at_release", decimation.stimulus(random_bits(2000, 155), lp=1)))
    listed.append(("lp_with_short_falling", decimation.stimulus(random_bits(2500, 156), cal_short={0: 1, 1000: 0},
                                                     lp={0: 0, 1000: 1})))

    # cal_short for one cycle before a boundary, and at one
    listed.append(("short_before_boundary", decimation.stimulus(random_bits(2500, 160), cal_short={0: 0, 1023: 1, 1024: 0})))
    listed.append(("short_at_boundary", decimation.stimulus(random_bits(2500, 161), cal_short={0: 0, 1024: 1, 1025: 0})))
    return listed


# --- Driver ------------------------------------------------------------------------

def build(work, rtl):
    if not shutil.which("verilator"):
        raise BenchError("missing tool: verilator")
    sources = [rtl if source == RTL else os.path.join(ROOT, source) for source in SOURCES]
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"missing source {source}")
    command = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "--timescale", "1ns/1ps",
               "-CFLAGS", "-O1", "--build-jobs", "1", "--top-module", "decimate",
               "-Mdir", os.path.join(work, "obj"), "-o", "../decimate"] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout[-3000:] + result.stderr[-3000:])
        raise BenchError("Verilator could not build the driver")
    return os.path.join(work, "decimate")


def run_case(binary, work, name, rows):
    return decimation.run(binary, rows, work, name)


# --- Comparison ----------------------------------------------------------------------

def mismatches(rows, expected, got):
    """Cycles whose outputs differ, with the cycle's inputs"""
    return [(cycle, rows[cycle], want, have)
            for cycle, (want, have) in enumerate(zip(expected, got)) if want != have]


def tally(name, count):
    """Failures that a case adds to the total, and its verdict

    A listed case's mismatches do not count, and a listed case that matches
    counts one failure, so that the list stays true."""
    if name not in LISTED:
        return count, "ok" if count == 0 else f"{count} mismatching cycles"
    if count == 0:
        return 1, "listed as a miss but matched the reference, so take it off the list"
    return 0, f"listed miss, {count} mismatching cycles ({LISTED[name]})"


def model_gain(outputs):
    """Gain of the model's settled words at the sine's frequency, and the sinc3 response there"""
    values = [data for _, data, settled in sinc3_reference.words(outputs) if settled]
    frequency = MODEL_BIN * sinc3_reference.CLOCK_HZ / MODEL_RECORD
    measured = sinc3_reference.gain_db(values, MODEL_AMPLITUDE_V / MODEL_FULL_SCALE_V, frequency, 128)
    return frequency, measured, sinc3_reference.response_db(frequency, 128)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="folder for the build and the cases (default: $SIGNOFF_DIR or build/decimator_bench)")
    parser.add_argument("--rtl", default=os.path.join(ROOT, RTL), help="decimator source")
    parser.add_argument("--model", default=MODEL_RUN, help="the model's binary, built by make model")
    parser.add_argument("--params", default=PARAMS, help="model parameter file")
    parser.add_argument("--only", nargs="*", help="run only these cases")
    args = parser.parse_args()
    work = os.path.abspath(args.work or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "decimator_bench"))
    os.makedirs(work, exist_ok=True)

    # Choose the cases, running the model only where its case is wanted
    names = [name for name, _ in cases()]
    if args.only:
        unknown = set(args.only) - set(names) - {"model_sine"}
        if unknown:
            raise BenchError(f"unknown cases: {', '.join(sorted(unknown))}")
    wanted = not args.only or "model_sine" in args.only
    if wanted:
        print("running the model's -6 dBFS sine, noise on, seed 1", flush=True)
    listed = cases((lambda: model_bits(work, os.path.abspath(args.model), os.path.abspath(args.params)))
                   if wanted else None)
    if args.only:
        listed = [(name, rows) for name, rows in listed if name in args.only]

    print(f"building the driver in {work}", flush=True)
    binary = build(work, os.path.abspath(args.rtl))

    # Run every case and compare it cycle by cycle
    total = 0
    failed = []
    misses = []
    for name, rows in listed:
        expected = sinc3_reference.simulate(rows)
        got = run_case(binary, work, name, rows)
        different = mismatches(rows, expected, got)
        for cycle, row, want, have in different[:SHOWN_MISMATCHES]:
            print(f"MISMATCH {name} cycle {cycle} inputs {' '.join(map(str, row))}: "
                  f"expected {' '.join(map(str, want))}, RTL {' '.join(map(str, have))}")
        failures, verdict = tally(name, len(different))
        found = sinc3_reference.words(expected)
        settled = sum(1 for word in found if word[2])
        print(f"case {name}: {verdict}, {len(rows)} cycles, {len(found)} words, {settled} settled", flush=True)
        if name == "model_sine":
            frequency, measured, response = model_gain(expected)
            print(f"model_sine: settled words at {frequency:.1f} Hz give {measured:.3f} dB against the sine, "
                  f"the sinc3 response alone {response:.3f} dB")
        total += failures
        if failures:
            failed.append(name)
        if name in LISTED:
            misses.append(name)

    # Summarise, with the listed misses named
    used = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime
    print(f"{len(listed)} cases, {len(failed)} with failures{': ' + ', '.join(failed) if failed else ''}")
    print(f"{len(misses)} listed misses{': ' + ', '.join(misses) if misses else ''}")
    print(f"{seconds:.1f} s of CPU, the build included")
    print("failures count the cycles whose valid, data or settled differ from the reference, over every case")
    print(f"listed_misses = {len(misses)}")
    print(f"failures = {total}")
    print(f"cases = {len(listed)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, decimation.DecimationError, sinc3_reference.StimulusError,
            sinc3_reference.FormMismatch) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
