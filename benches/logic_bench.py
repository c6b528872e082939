#!/usr/bin/env python3
"""Self-checking bench of the calibration controller around the model"""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/clock_gate.sv", "rtl/cal_ctrl.sv", "rtl/sinc3.sv", "rtl/girdlesigma_digital.sv",
           "model/girdlesigma_noise.sv", "model/girdlesigma_model.sv", "benches/logic_bench.sv"]
PARAMS = "tests/cases/model_typical.txt"

# Cases that miss the one-count aim on the typical parameters, kept in the run
# In both, codes k and k + 1 give counts that tie about 2048 (2049 against
# 2047, or 2049 estimated for code 0 against 2047), and a tie keeps code k,
# whose residual is 0.84 mV against 0.21 mV for code k + 1.
LISTED = {
    "boundary_0_1_above": "a tie of counts keeps code 0, where code 1 leaves less offset",
    "boundary_10_11_above": "a tie of counts keeps code 10, where code 11 leaves less offset",
}


class BenchError(Exception):
    pass


def read_parameter(path, name):
    """One value from a model parameter file ('name value' a line, '#' comments)"""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"{path} line {number}: expected a name and a value")
        if words[0] == name:
            try:
                return float(words[1])
            except ValueError:
                raise BenchError(f"{path} line {number}: {words[1]} is not a number")
    raise BenchError(f"{path} does not give {name}")


def pattern(counts, code, saturated, **extra):
    """A case on a bit pattern: counts of bits 4 to 0, and the expected result"""
    arguments = {"source": "pattern", "expect_code": code, "expect_sat": saturated}
    arguments.update({f"count{4 - step}": count for step, count in enumerate(counts)})
    arguments.update(extra)
    return arguments


def cases(code_step):
    """Every case, as a name and its plusargs"""
    listed = []

    def at_crossing(code):
        return {"offset1": f"{(code - 16) * code_step:.6e}"}

    # Offsets across the trim range and beyond both ends
    for crossing in [-6, -2.5, -0.8, 0.2, 3.4, 7.7, 12.1, 15.6, 16.0, 18.3, 22.9, 27.4, 30.1, 30.9, 31.8, 33.5, 37]:
        listed.append((f"range_{crossing:+.1f}", at_crossing(crossing)))

    # Offsets with their zero exactly on each code
    for code in range(32):
        listed.append((f"on_code_{code}", at_crossing(code)))

    # Offsets either side of every code boundary
    for code in range(31):
        for side, shift in (("below", -0.3), ("above", 0.3)):
            listed.append((f"boundary_{code}_{code + 1}_{side}", at_crossing(code + 0.5 + shift)))

    # Window edges: 32 discarded and 4096 counted cycles a step
    listed.append(("window_first", pattern([2049, 0, 0, 0, 0], 16, 0)))
    listed.append(("window_last", pattern([2049, 0, 0, 0, 0], 16, 0, place_last=1)))
    listed.append(("window_discard", pattern([2048, 0, 0, 0, 0], 0, 1, discard_bs=1)))
    listed.append(("all_ones", pattern([4096] * 5, 31, 1)))
    listed.append(("all_zeros", pattern([0] * 5, 0, 1)))

    # Final choice between the kept code k and k + 1
    listed.append(("choice_upper", pattern([2100, 2040, 2040, 2040, 2060], 18, 0)))
    listed.append(("choice_lower", pattern([2100, 2040, 2040, 2040, 2052], 17, 0)))
    listed.append(("choice_tie", pattern([2100, 2040, 2040, 2040, 2056], 17, 0)))
    listed.append(("choice_last_rejected_upper", pattern([2100, 2040, 2040, 2060, 2045], 19, 0)))
    listed.append(("choice_last_rejected_lower", pattern([2100, 2040, 2040, 2060, 2030], 18, 0)))

    # No trial kept: count of code 0 extrapolated from codes 1 and 2
    listed.append(("bottom_one", pattern([1000, 1500, 1800, 1990, 2030], 1, 0)))
    listed.append(("bottom_zero", pattern([1000, 1500, 1800, 2000, 2030], 0, 0)))
    listed.append(("bottom_saturated", pattern([1000, 1500, 1800, 2040, 2030], 0, 1)))
    listed.append(("bottom_estimate_2047", pattern([1000, 1500, 1800, 2013, 2030], 0, 1)))
    listed.append(("bottom_estimate_2048", pattern([1000, 1500, 1800, 2012, 2030], 0, 0)))
    listed.append(("bottom_estimate_2049", pattern([1000, 1500, 1800, 2011, 2030], 0, 0)))

    # recal and reset during and after a search
    offset = at_crossing(19.2)
    listed.append(("recal_settling", dict(offset, recal_edge=100)))
    listed.append(("recal_search", dict(offset, recal_edge=7000)))
    listed.append(("recal_last_step", dict(offset, recal_edge=20000)))
    listed.append(("recal_held", dict(offset, recal_edge=5000, recal_cycles=30000)))
    listed.append(("recal_at_reset", dict(offset, recal_at_reset=1)))
    listed.append(("recal_after_done", dict(offset, recal_after=1)))
    listed.append(("reset_settling", dict(offset, reset_edge=100)))
    listed.append(("reset_search", dict(offset, reset_edge=9000)))
    listed.append(("reset_last_step", dict(offset, reset_edge=20890, reset_cycles=3)))

    # Noise on, held to the specification's 1.5 mV after calibration
    for seed, crossing in ((3, 9.4), (5, 16.5), (8, 24.7)):
        listed.append((f"noise_seed{seed}", dict(at_crossing(crossing), noise=1, seed=seed, limit_mv=1.5)))

    return listed


def case_count(output, name):
    """A count that a case printed once, as 'name = N'"""
    found = re.findall(rf"^{name} = (\d+)$", output, re.M)
    if len(found) != 1:
        raise BenchError(f"the case did not print one line '{name} = N'")
    return int(found[0])


def case_failures(output):
    return case_count(output, "case_failures")


def case_misses(output):
    return case_count(output, "case_misses")


def tally(name, failures, misses):
    """Failures that a case adds to the total, and its verdict

    A miss counts as a failure unless the case is listed, and a listed case
    that no longer misses fails, so that the list stays true."""
    if name not in LISTED:
        total = failures + misses
        return total, "ok" if total == 0 else f"{total} failures"
    if misses == 0:
        return failures + 1, "listed as a miss but met the aim, so take it off the list"
    verdict = f"listed miss ({LISTED[name]})"
    if failures:
        verdict += f", and {failures} failures"
    return failures, verdict


def build(work):
    if not shutil.which("verilator"):
        raise BenchError("missing tool: verilator")
    objects = os.path.join(work, "obj")
    command = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "--timescale", "1ns/1ps",
               "-CFLAGS", "-O1", "--build-jobs", "1", "--top-module", "logic_bench",
               "-Mdir", objects, "-o", "../logic_bench"] + [os.path.join(ROOT, source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout[-3000:] + result.stderr[-3000:])
        raise BenchError("Verilator could not build the bench")
    return os.path.join(work, "logic_bench")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="folder for the build (default: $SIGNOFF_DIR or build/logic_bench)")
    parser.add_argument("--params", default=os.path.join(ROOT, PARAMS), help="model parameter file")
    parser.add_argument("--only", nargs="*", help="run only these cases")
    args = parser.parse_args()
    work = os.path.abspath(args.work or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench"))
    os.makedirs(work, exist_ok=True)

    # Place the cases on the model's trim step
    code_step = -read_parameter(args.params, "trim_bit0")
    if code_step <= 0:
        raise BenchError("trim_bit0 must be negative, so that a higher code lowers the offset")
    listed = cases(code_step)
    if args.only:
        unknown = set(args.only) - {name for name, _ in listed}
        if unknown:
            raise BenchError(f"unknown cases: {', '.join(sorted(unknown))}")
        listed = [(name, plusargs) for name, plusargs in listed if name in args.only]

    print(f"building the bench in {work}", flush=True)
    binary = build(work)

    # Run every case, noise off unless the case turns it on
    total = 0
    failed = []
    misses = []
    for name, plusargs in listed:
        settings = {"noise": 0}
        settings.update(plusargs)
        command = [binary, f"+params={os.path.abspath(args.params)}", f"+case={name}"]
        command += [f"+{key}={value}" for key, value in settings.items()]
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
        with open(os.path.join(work, f"{name}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            print(result.stdout[-2000:] + result.stderr[-2000:])
            raise BenchError(f"case {name} stopped with exit {result.returncode}")
        for line in result.stdout.splitlines():
            if line.startswith(("FAIL ", "MISS ")):
                print(line)
        failures, verdict = tally(name, case_failures(result.stdout), case_misses(result.stdout))
        print(f"case {name}: {verdict}", flush=True)
        total += failures
        if failures:
            failed.append(name)
        if name in LISTED:
            misses.append(name)

    # Summarise, with the listed misses named
    print(f"{len(listed)} cases, {len(failed)} with failures{': ' + ', '.join(failed) if failed else ''}")
    print(f"{len(misses)} listed misses{': ' + ', '.join(misses) if misses else ''}")
    print(f"listed_misses = {len(misses)}")
    print(f"failures = {total}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
