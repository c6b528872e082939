#!/usr/bin/env python3
"""girdlesigma digital top through OpenROAD-flow-scripts, with its power after calibration"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
REPORT = os.path.join(ROOT, "flow", "report.tcl")
POWER = os.path.join(ROOT, "flow", "power.tcl")
BENCH = os.path.join(ROOT, "flow", "power_bench.sv")
RTL = [os.path.join(ROOT, "rtl", name) for name in ("clock_gate.sv", "cal_ctrl.sv", "sinc3.sv", "girdlesigma_digital.sv")]
MODEL_RUN = os.path.join(ROOT, "build", "model", "model_run")
MODEL_PARAMS = os.path.join(ROOT, "tests", "cases", "model_typical.txt")
DESIGN = "girdlesigma_digital"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CLOCK_GATES = ("controller.sequence_gate.icg", "decimator.word_gate.icg")

# OpenSTA reports a slack of about 1e30 where no path was timed
UNTIMED_NS = 1e6

# Power after calibration: the model's -6 dBFS sine with seed 1, osr 01 and
# recal low, recorded over a whole number of 128-cycle words after cal_done.
# The bits also cover the bench's wait of up to 1024 cycles for a late cal_done.
CALIBRATION_CYCLES = 20896
WINDOW_CYCLES = 4096
RECORD_BITS = CALIBRATION_CYCLES + 1024 + WINDOW_CYCLES
MODEL_SINE = ["+noise=1", "+seed=1", "+amplitude=0.4", "+bin=67", "+record=65536"]
POWER_RUNS = (
    ("1024k", 976.5625, 0, "1.024 MHz, lp low"),
    ("256k", 3906.25, 1, "256 kHz, lp high"),
)


class FlowError(Exception):
    pass


def parse_report(text):
    """Slack of each corner from the report script's lines 'corner NAME setup_slack X'"""
    slack = {}
    for name, kind, value in re.findall(r"^corner (\S+) (setup_slack|hold_slack) (\S+)$", text, re.M):
        try:
            slack[(name, kind)] = float(value)
        except ValueError:
            raise FlowError(f"unreadable {kind} at corner {name}: {value}")
        if not abs(slack[(name, kind)]) < UNTIMED_NS:
            raise FlowError(f"no path timed for {kind} at corner {name}")
    for name in CORNERS:
        for kind in ("setup_slack", "hold_slack"):
            if (name, kind) not in slack:
                raise FlowError(f"no {kind} for corner {name} in the timing report")
    cells = re.search(r"^cells (\d+) area (\S+)$", text, re.M)
    if not cells:
        raise FlowError("no cell count in the timing report")
    return {
        "setup": {name: slack[(name, "setup_slack")] for name in CORNERS},
        "hold": {name: slack[(name, "hold_slack")] for name in CORNERS},
        "cells": int(cells.group(1)),
        "area": float(cells.group(2)),
    }


def parse_clock_gates(text):
    """Gating checks of every clock gate, from lines 'clock_gate NAME corner C setup_slack X hold_slack Y'"""
    gates = {}
    for name, corner, setup, hold in re.findall(
            r"^clock_gate (\S+) corner (\S+) setup_slack (\S+)\s+hold_slack (\S+)$", text, re.M):
        try:
            gates.setdefault(name, {})[corner] = (float(setup), float(hold))
        except ValueError:
            raise FlowError(f"clock gate {name} is not timed at corner {corner}")
    for name in CLOCK_GATES:
        if name not in gates:
            raise FlowError(f"clock gate {name} is missing from the routed layout")
        for corner in CORNERS:
            if corner not in gates[name]:
                raise FlowError(f"no gating check of {name} at corner {corner}")
    extra = sorted(set(gates) - set(CLOCK_GATES))
    if extra:
        raise FlowError(f"unexpected clock gates in the routed layout: {', '.join(extra)}")
    return gates


def check_constraints(text):
    """Ports and endpoints that OpenSTA's check_setup finds unconstrained, as an error"""
    warnings = re.findall(r"^Warning: There (?:is|are) .*$", text, re.M)
    if warnings:
        raise FlowError("the constraints leave paths out: " + " ".join(warnings))


def parse_route(metrics_text, drc_report):
    """Routing violations left by the detailed router, with the antenna violations"""
    if not os.path.isfile(drc_report):
        raise FlowError(f"missing routing report {drc_report}")
    try:
        metrics = json.loads(metrics_text)
        drc = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable routing metrics: {error}")
    return drc, antenna


def figures(timing, drc, antenna):
    """The worst slack over both corners, and every routing violation"""
    return {
        "setup_slack_ns": f"{min(timing['setup'].values()):.4f}",
        "hold_slack_ns": f"{min(timing['hold'].values()):.4f}",
        "route_violations": drc + antenna,
    }


def read_record(text, count):
    """The first bits of the model's record, whose lines are 'bs x1 x2'"""
    bits = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) != 3 or words[0] not in ("0", "1"):
            raise FlowError(f"model record line {number} is not 'bs x1 x2': {line!r}")
        bits.append(words[0])
        if len(bits) == count:
            return bits
    raise FlowError(f"the model record holds {len(bits)} bits, need {count}")


def parse_bench(text):
    """Calibration result and words of a power bench run"""
    found = {}
    for name in ("cal_done_cycle", "trim", "cal_sat", "window_words", "window_cycles"):
        values = re.findall(rf"^{name} = (-?\d+)$", text, re.M)
        if len(values) != 1:
            if name == "cal_done_cycle":
                raise FlowError("the bench never reached cal_done")
            raise FlowError(f"the bench did not print one line '{name} = N'")
        found[name] = int(values[0])
    found["words"] = re.findall(r"^word (\d+ -?\d+ [01] [01])$", text, re.M)
    return found


def compare_bench(gate, rtl):
    """Stop where the routed netlist's calibration or words differ from the RTL's"""
    for name in ("cal_done_cycle", "trim", "cal_sat", "window_words"):
        if gate[name] != rtl[name]:
            raise FlowError(f"{name} is {gate[name]} in the routed netlist and {rtl[name]} in the RTL")
    for gate_word, rtl_word in zip(gate["words"], rtl["words"]):
        if gate_word != rtl_word:
            raise FlowError(f"the word of cycle {rtl_word.split()[0]} differs between the routed netlist "
                            f"({gate_word}) and the RTL ({rtl_word})")
    if len(gate["words"]) != len(rtl["words"]):
        raise FlowError(f"the routed netlist gave {len(gate['words'])} words and the RTL {len(rtl['words'])}")


def parse_power(text):
    """Power in W and the origin of every net's activity, from the power script's log"""
    if re.search(r"differs from SDC clock period", text):
        raise FlowError("the record's clock period differs from the power run's clock")
    activity = re.search(r"^activity nets (\d+) vcd (\d+) clock (\d+) other (-?\d+)$", text, re.M)
    if not activity:
        raise FlowError("no count of annotated nets in the power report")
    nets, vcd, clock, other = (int(value) for value in activity.groups())
    if nets == 0 or vcd == 0:
        raise FlowError("the record annotated no net")
    if other != 0:
        raise FlowError(f"{other} of {nets} nets took their activity from neither the record nor the clock")
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.M):
        raise FlowError("no power table in the power report")
    total = re.search(r"^Total((?:\s+\S+){4})\s+\S+%$", text, re.M)
    if not total:
        raise FlowError("no total row in the power report")
    try:
        internal, switching, leakage, power = (float(value) for value in total.group(1).split())
    except ValueError:
        raise FlowError(f"unreadable total row in the power report: {total.group(0)}")
    parts = internal + switching + leakage
    if not (power > 0 and all(value >= 0 for value in (internal, switching, leakage))
            and abs(parts - power) <= 0.01 * power):
        raise FlowError(f"inconsistent total row in the power report: {total.group(0)}")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": power,
            "nets": nets, "vcd": vcd, "clock": clock}


def power_figures(powers):
    return {f"power_{name}_uw": f"{powers[name]['total'] * 1e6:.3f}" for name in powers}


def work_folder(argument, environ):
    """Folder for the flow's results: the argument, else under $SIGNOFF_DIR, else build/flow

    The stock flow writes beside its Makefile unless WORK_HOME moves it, so a
    folder inside $FLOW_HOME is refused."""
    if argument:
        work = os.path.abspath(argument)
    elif environ.get("SIGNOFF_DIR"):
        work = os.path.join(os.path.abspath(environ["SIGNOFF_DIR"]), "flow")
    else:
        work = os.path.join(ROOT, "build", "flow")
    flow_home = environ.get("FLOW_HOME")
    if flow_home:
        home = os.path.realpath(flow_home)
        if os.path.commonpath([home, os.path.realpath(work)]) == home:
            raise FlowError(f"the work folder {work} lies inside FLOW_HOME")
    return work


def run(command, log, environ=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environ)
    if result.returncode != 0:
        with open(log) as handle:
            tail = handle.read().splitlines()[-20:]
        print("\n".join(tail))
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}")


def read(path):
    with open(path) as handle:
        return handle.read()


def power_after_calibration(work, make, pdk_root):
    """Power of the routed top at each clock, from a gate-level run after cal_done"""
    folder = os.path.join(work, "power")
    os.makedirs(folder, exist_ok=True)
    if not os.path.isfile(MODEL_RUN):
        raise FlowError(f"missing {os.path.relpath(MODEL_RUN, ROOT)}: run make model")
    cells = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    models = [os.path.join(cells, name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    netlist = os.path.join(work, "results", PLATFORM, DESIGN, "base", "6_final.v")
    for path in models + [netlist]:
        if not os.path.isfile(path):
            raise FlowError(f"missing {path}")

    # Write the model's bit record
    record = os.path.join(folder, "record.txt")
    print(f"writing {RECORD_BITS} bits of the model's -6 dBFS sine", flush=True)
    run([MODEL_RUN, f"+params={MODEL_PARAMS}", *MODEL_SINE, f"+cycles={RECORD_BITS}", f"+out={record}"],
        os.path.join(folder, "model.log"))
    bits = os.path.join(folder, "bits.mem")
    with open(bits, "w") as handle:
        handle.write("\n".join(read_record(read(record), RECORD_BITS)) + "\n")

    # Compile the bench on the routed netlist and on the RTL
    gate_sim = os.path.join(folder, "gate.vvp")
    rtl_sim = os.path.join(folder, "rtl.vvp")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "power_bench", "-o", gate_sim,
         BENCH, netlist, *models], os.path.join(folder, "gate_compile.log"))
    run(["iverilog", "-g2012", "-s", "power_bench", "-o", rtl_sim, BENCH, *RTL],
        os.path.join(folder, "rtl_compile.log"))

    powers = {}
    for name, period, lp, label in POWER_RUNS:
        plusargs = [f"+period_ns={period}", f"+lp={lp}", f"+bits={bits}", f"+bit_count={RECORD_BITS}",
                    f"+window={WINDOW_CYCLES}"]

        # Simulate both, and record the routed netlist's activity after cal_done
        vcd = os.path.join(folder, f"power_{name}.vcd")
        if os.path.exists(vcd):
            os.remove(vcd)
        print(f"{label}: simulating the routed netlist", flush=True)
        gate_log = os.path.join(folder, f"gate_{name}.log")
        run(["vvp", "-n", gate_sim, *plusargs, f"+vcd={vcd}"], gate_log)
        gate = parse_bench(read(gate_log))
        rtl_log = os.path.join(folder, f"rtl_{name}.log")
        run(["vvp", "-n", rtl_sim, *plusargs], rtl_log)
        compare_bench(gate, parse_bench(read(rtl_log)))
        print(f"{label}: cal_done at cycle {gate['cal_done_cycle']} with trim {gate['trim']}, "
              f"{gate['window_words']} words in the window and {len(gate['words'])} since reset, "
              f"all as in the RTL", flush=True)
        if not os.path.isfile(vcd) or os.path.getsize(vcd) == 0:
            raise FlowError(f"the bench wrote no activity record {vcd}")

        # Read the record into OpenROAD at the typical corner
        environ = dict(os.environ, POWER_PERIOD_NS=str(period), POWER_VCD=vcd)
        power_log = os.path.join(folder, f"power_{name}.log")
        run(make + ["run", f"RUN_SCRIPT={POWER}", f"RUN_LOG_NAME_STEM=power_{name}"], power_log, environ)
        power = parse_power(read(power_log))
        print(f"{label}: {power['total'] * 1e6:.3f} uW, internal {power['internal'] * 1e6:.3f}, "
              f"switching {power['switching'] * 1e6:.3f}, leakage {power['leakage'] * 1e6:.4f} uW")
        print(f"{label}: {power['vcd']} of {power['nets']} nets ({100 * power['vcd'] / power['nets']:.1f}%) "
              f"annotated by the record, and {power['clock']} clock nets ahead of the gates set by the clock itself",
              flush=True)
        powers[name] = power
    return powers


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", help="folder for the flow's results, logs and reports")
    args = parser.parse_args()

    work = work_folder(args.work, os.environ)
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    for tool in ("openroad", "yosys", "make", "iverilog", "vvp"):
        if not shutil.which(tool):
            raise FlowError(f"missing tool: {tool}")

    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"PROJECT_ROOT={ROOT}", "NUM_CORES=1"]

    # Start from an empty work folder so that nothing stale is reported
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    os.makedirs(work, exist_ok=True)

    # Synthesise, place and route
    started = time.time()
    print(f"running the flow in {work}", flush=True)
    run(make + ["finish"], os.path.join(work, "flow.log"))
    print(f"flow finished in {time.time() - started:.0f} s", flush=True)

    # Time the routed layout at both corners, in the flow's own environment
    report_log = os.path.join(work, "report.log")
    run(make + ["run", f"RUN_SCRIPT={REPORT}", "RUN_LOG_NAME_STEM=report"], report_log)
    report = read(report_log)
    timing = parse_report(report)
    gates = parse_clock_gates(report)
    check_constraints(report)

    # Read the router's violations
    metrics = os.path.join(work, "logs", PLATFORM, DESIGN, "base", "5_2_route.json")
    if not os.path.isfile(metrics):
        raise FlowError(f"missing routing metrics {metrics}")
    with open(metrics) as handle:
        drc, antenna = parse_route(handle.read(),
                                   os.path.join(work, "reports", PLATFORM, DESIGN, "base", "5_route_drc.rpt"))

    for name in CORNERS:
        print(f"corner {name}: setup slack {timing['setup'][name]:.3f} ns, "
              f"hold slack {timing['hold'][name]:.3f} ns")
    for gate in CLOCK_GATES:
        print(f"clock gate {gate}: " + ", ".join(
            f"{corner} setup {gates[gate][corner][0]:.3f} ns, hold {gates[gate][corner][1]:.3f} ns"
            for corner in CORNERS))
    print(f"{timing['cells']} cells, {timing['area']:.1f} um^2 of cell area")
    print(f"{drc} routing DRC errors, {antenna} nets with antenna violations", flush=True)

    # Power after calibration, from gate-level runs of the routed netlist
    power_started = time.time()
    powers = power_after_calibration(work, make, pdk_root)
    print(f"power after calibration took {time.time() - power_started:.0f} s")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow, report and power took {time.time() - started:.0f} s, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s of CPU (user plus system)")
    for name, value in figures(timing, drc, antenna).items():
        print(f"{name} = {value}")
    for name, value in power_figures(powers).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
