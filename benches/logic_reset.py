#!/usr/bin/env python3
"""Icarus reset test of the digital top"""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "logic_reset.sv")
RTL = os.path.join(ROOT, "rtl")


class ResetError(Exception):
    pass


def unknown_outputs(output):
    """Unknown output bits, from the test's line 'unknown_outputs = N'"""
    found = re.findall(r"^unknown_outputs = (\d+)$", output, re.M)
    if len(found) != 1:
        raise ResetError("the test did not print one line 'unknown_outputs = N'")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=os.path.join(RTL, "cal_ctrl.sv"), help="controller source")
    parser.add_argument("--decimator", default=os.path.join(RTL, "sinc3.sv"), help="decimator source")
    parser.add_argument("--work", help="folder for the build (default: $SIGNOFF_DIR or build/logic_reset)")
    args = parser.parse_args()
    work = os.path.abspath(args.work or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_reset"))
    os.makedirs(work, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ResetError(f"missing tool: {tool}")
    sources = [os.path.join(RTL, "clock_gate.sv"), args.rtl, args.decimator, os.path.join(RTL, "girdlesigma_digital.sv")]
    for source in sources:
        if not os.path.isfile(source):
            raise ResetError(f"missing source {source}")

    # Compile with Icarus
    compiled = os.path.join(work, "logic_reset.vvp")
    print(f"compiling {', '.join(os.path.relpath(source, ROOT) for source in sources)} with Icarus", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", compiled, BENCH] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr)
        raise ResetError("Icarus could not compile the reset test")

    # Run it
    result = subprocess.run(["vvp", "-n", compiled], capture_output=True, text=True, timeout=300)
    print(result.stdout.rstrip())
    if result.returncode != 0:
        print(result.stderr)
        raise ResetError(f"the reset test stopped with exit {result.returncode}")
    count = unknown_outputs(result.stdout)
    print(f"{count} output bits unknown")


if __name__ == "__main__":
    try:
        main()
    except ResetError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
