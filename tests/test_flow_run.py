"""Tests of the flow script's reading of its timing, routing, simulation and power reports"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "logic")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import run  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_worst_slack_when_the_slow_corner_is_worse():
    timing = run.parse_report(read("flow_report_slow_worse.log"))
    assert timing["setup"] == {"slow": 386.8211, "fast": 387.6356}
    assert (timing["cells"], timing["area"]) == (605, 6092.1)
    figures = run.figures(timing, 0, 0)
    assert figures["setup_slack_ns"] == "386.8211"
    assert figures["hold_slack_ns"] == "0.1679"


def test_worst_slack_when_the_fast_corner_is_worse():
    figures = run.figures(run.parse_report(read("flow_report_fast_worse.log")), 0, 0)
    assert figures["setup_slack_ns"] == "-3.2500"
    assert figures["hold_slack_ns"] == "-0.0400"


@pytest.mark.parametrize("name", ["flow_report_no_fast.log", "flow_report_garbled.log", "flow_report_untimed.log"])
def test_rejects_an_incomplete_report(name):
    with pytest.raises(run.FlowError):
        run.parse_report(read(name))


def test_adds_drc_and_antenna_violations():
    drc, antenna = run.parse_route(read("route_metrics.json"), os.path.join(CASES, "5_route_drc.rpt"))
    assert (drc, antenna) == (3, 2)
    timing = run.parse_report(read("flow_report_slow_worse.log"))
    assert run.figures(timing, drc, antenna)["route_violations"] == 5


def test_rejects_missing_routing_results():
    with pytest.raises(run.FlowError):
        run.parse_route(read("route_metrics_no_drc.json"), os.path.join(CASES, "5_route_drc.rpt"))
    with pytest.raises(run.FlowError):
        run.parse_route(read("route_metrics.json"), os.path.join(CASES, "missing_drc.rpt"))
    with pytest.raises(run.FlowError):
        run.parse_route("{", os.path.join(CASES, "5_route_drc.rpt"))


def test_places_the_work_folder_outside_the_flow():
    environ = {"FLOW_HOME": "/opt/orfs/flow", "SIGNOFF_DIR": "/tmp/signoff/logic_flow/tt"}
    assert run.work_folder(None, environ) == "/tmp/signoff/logic_flow/tt/flow"
    assert run.work_folder("/tmp/elsewhere", environ) == "/tmp/elsewhere"
    assert run.work_folder(None, {"FLOW_HOME": "/opt/orfs/flow"}) == os.path.join(ROOT, "build", "flow")
    with pytest.raises(run.FlowError):
        run.work_folder("/opt/orfs/flow/work", environ)
    with pytest.raises(run.FlowError):
        run.work_folder(None, {"FLOW_HOME": "/opt/orfs/flow", "SIGNOFF_DIR": "/opt/orfs/flow/logs"})


def test_fails_loudly_without_the_flow(tmp_path):
    environ = dict(os.environ, FLOW_HOME=str(tmp_path / "missing"))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "run.py"), str(tmp_path / "work")],
                            capture_output=True, text=True, env=environ)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert "setup_slack_ns" not in result.stdout


def test_rejects_a_report_without_its_cell_count():
    text = read("flow_report_slow_worse.log").replace("cells 605 area 6092.1", "")
    with pytest.raises(run.FlowError):
        run.parse_report(text)


def test_reads_both_clock_gates_at_both_corners():
    gates = run.parse_clock_gates(read("flow_report_gates.log"))
    assert gates["controller.sequence_gate.icg"]["fast"] == (975.1238, 0.6432)
    assert gates["decimator.word_gate.icg"]["slow"] == (971.2710, 2.5977)
    run.check_constraints(read("flow_report_gates.log"))


def test_rejects_an_untimed_or_missing_clock_gate():
    with pytest.raises(run.FlowError):
        run.parse_clock_gates(read("flow_report_gate_untimed.log"))
    text = read("flow_report_gates.log")
    missing = "\n".join(line for line in text.splitlines() if "word_gate" not in line)
    with pytest.raises(run.FlowError):
        run.parse_clock_gates(missing)
    one_corner = "\n".join(line for line in text.splitlines() if "corner fast" not in line)
    with pytest.raises(run.FlowError):
        run.parse_clock_gates(one_corner)
    extra = text + "clock_gate decimator.spare.icg corner slow setup_slack 970.0 hold_slack 1.0\n"
    with pytest.raises(run.FlowError):
        run.parse_clock_gates(extra)


def test_rejects_ports_left_unconstrained():
    with pytest.raises(run.FlowError, match="missing set_input_delay"):
        run.check_constraints(read("flow_report_unconstrained.log"))


def test_takes_the_bits_of_the_model_record():
    assert run.read_record(read("model_record.txt"), 5) == ["1", "0", "0", "1", "1"]
    with pytest.raises(run.FlowError):
        run.read_record(read("model_record.txt"), 9)
    with pytest.raises(run.FlowError):
        run.read_record(read("model_record_garbled.txt"), 8)


def test_reads_the_calibration_and_words_of_a_bench_run():
    bench = run.parse_bench(read("power_bench_known.log"))
    assert (bench["cal_done_cycle"], bench["trim"], bench["cal_sat"]) == (20896, 20, 0)
    assert (bench["window_words"], bench["window_cycles"]) == (32, 4096)
    assert bench["words"][0] == "144 30651 0 1"
    assert bench["words"][-1] == "24976 880792 1 0"
    assert len(bench["words"]) == 7
    run.compare_bench(bench, run.parse_bench(read("power_bench_known.log")))


def test_rejects_a_bench_run_without_cal_done_or_window():
    with pytest.raises(run.FlowError, match="never reached cal_done"):
        run.parse_bench(read("power_bench_no_done.log"))
    with pytest.raises(run.FlowError):
        run.parse_bench(read("power_bench_no_window.log"))


def test_rejects_a_netlist_whose_words_differ_from_the_rtl():
    rtl = run.parse_bench(read("power_bench_known.log"))
    with pytest.raises(run.FlowError, match="cycle 24848"):
        run.compare_bench(run.parse_bench(read("power_bench_other_word.log")), rtl)
    late = run.parse_bench(read("power_bench_known.log").replace("cal_done_cycle = 20896", "cal_done_cycle = 20897"))
    with pytest.raises(run.FlowError, match="cal_done_cycle"):
        run.compare_bench(late, rtl)
    shorter = dict(rtl, words=rtl["words"][:-1])
    with pytest.raises(run.FlowError):
        run.compare_bench(shorter, rtl)


def test_reads_the_power_and_its_annotation():
    power = run.parse_power(read("power_report_known.log"))
    assert power["total"] == pytest.approx(1.4802e-05)
    assert (power["internal"], power["switching"], power["leakage"]) == (9.6063e-06, 5.1861e-06, 9.7393e-09)
    assert (power["nets"], power["vcd"], power["clock"]) == (2054, 2038, 16)
    figures = run.power_figures({"1024k": power, "256k": dict(power, total=3.7079e-06)})
    assert figures == {"power_1024k_uw": "14.802", "power_256k_uw": "3.708"}


@pytest.mark.parametrize("name", ["power_report_garbled.log", "power_report_short_row.log",
                                  "power_report_no_table.log", "power_report_unannotated.log",
                                  "power_report_other_period.log"])
def test_rejects_a_garbled_or_missing_power_section(name):
    with pytest.raises(run.FlowError):
        run.parse_power(read(name))


def test_rejects_a_power_report_without_its_annotation():
    text = read("power_report_known.log").replace("activity nets 2054 vcd 2038 clock 16 other 0\n", "")
    with pytest.raises(run.FlowError):
        run.parse_power(text)
    with pytest.raises(run.FlowError):
        run.parse_power("")
