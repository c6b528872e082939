"""Sizing report: labels, operating-point files and inversion coefficients"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing_report"
TABLES = ROOT / "tests" / "cases" / "sizing_tables"


def labelled(name="labels.sp"):
    return report.parse_labels((CASES / name).read_text(), "labels")


# labels

def test_labels_found_with_their_scope():
    devices = labelled()
    print([(device["name"], device["label_ic"]) for device in devices])
    assert [device["name"] for device in devices] == ["xone", "xtwo", "xthree", "xfive"]
    assert [device["label_ic"] for device in devices] == [0.5, 2.0, 2.0, 0.25]
    assert [device["label_l"] for device in devices] == [0.5, 2.0, 2.0, 0.5]


def test_device_geometry_read_across_continuation():
    two = labelled()[1]
    assert (two["kind"], two["w"], two["l"], two["nf"]) == ("nfet", 4.0, 2.0, 2)
    assert labelled()[3]["kind"] == "pfet"


def test_device_without_width_raises():
    text = "* IC 1, L 1\nxbad a b c d sky130_fd_pr__nfet_01v8 l=1 ad=1 as=1 pd=1 ps=1\n"
    with pytest.raises(report.ReportError):
        report.parse_labels(text, "bad")


def test_committed_blocks_carry_labels():
    devices = report.labelled_devices()
    blocks = {device["block"] for device in devices}
    print(f"{len(devices)} labelled devices in {sorted(blocks)}")
    assert blocks == set(report.BLOCKS)


def test_missing_design_folder_raises(tmp_path):
    with pytest.raises(report.ReportError):
        report.labelled_devices(tmp_path)


# inversion coefficient from the test table (I0 1 uA at L 0.5, 0.4 uA at L 2)

def test_inversion_known_case():
    one, two = labelled()[:2]
    assert report.inversion(one, 10e-6, TABLES) == pytest.approx(10e-6 / (1e-6 * 20), rel=1e-9)
    assert report.inversion(two, 0.8e-6, TABLES) == pytest.approx(0.8e-6 / (0.4e-6 * 2), rel=1e-9)


def test_inversion_without_current_raises():
    with pytest.raises(report.ReportError):
        report.inversion(labelled()[0], 0.0, TABLES)


def test_compare_signs_the_disagreement():
    one, two = labelled()[:2]
    rows = report.compare([one, two], [12e-6, 0.4e-6], TABLES)
    print([round(row["error"], 4) for row in rows])
    assert rows[0]["error"] == pytest.approx(0.6 / 0.5 - 1)
    assert rows[1]["error"] == pytest.approx(0.5 / 2.0 - 1)
    assert rows[0]["length_ok"] and rows[1]["length_ok"]


def test_compare_flags_wrong_length():
    one = dict(labelled()[0], label_l=1.0)
    assert not report.compare([one], [10e-6], TABLES)[0]["length_ok"]


def test_compare_outside_table_raises():
    one = dict(labelled()[0], l=8.0)
    with pytest.raises(report.ReportError):
        report.compare([one], [10e-6], TABLES)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_largest_either_sign(order):
    rows = [{"error": 0.2, "name": "high"}, {"error": -0.3, "name": "low"},
            {"error": 0.05, "name": "near"}][::order]
    assert report.worst(rows)["name"] == "low"


def test_worst_of_nothing_raises():
    with pytest.raises(report.ReportError):
        report.worst([])


def test_rows_marked_outside_tolerance():
    one, two = labelled()[:2]
    text = report.format_rows(report.compare([one, two], [10.4e-6, 0.4e-6], TABLES))
    print(text)
    lines = text.splitlines()
    assert "off" not in lines[1] and lines[2].endswith("off")


# operating-point files and log

def test_currents_read_as_magnitudes():
    currents = report.read_currents(CASES / "good", 16, 3)
    assert currents == pytest.approx([1.0e-5, 2.5e-6, 4.0e-7])


@pytest.mark.parametrize("folder", ["garbled", "off_cm", "missing"])
def test_bad_operating_point_raises(folder):
    with pytest.raises(report.SpiceDataError):
        report.read_currents(CASES / folder, 16, 3)


def test_more_devices_than_columns_raises():
    with pytest.raises(report.SpiceDataError):
        report.read_currents(CASES / "good", 16, 4)


def test_converged_log_passes():
    report.check_log((CASES / "converged.log").read_text())


def test_transient_operating_point_raises():
    with pytest.raises(report.ReportError):
        report.check_log((CASES / "transient_op.log").read_text())


def test_deck_probes_every_device_at_both_codes():
    devices = labelled()
    for device in devices:
        device["block"] = "ota2"
    text = report.deck(devices, "kit.lib")
    assert text.count("op\n") == 2
    assert "let d3 = @m.xota2.xfive.msky130_fd_pr__pfet_01v8[id]" in text
    assert "wrdata code15_0.txt d0 d1 d2 d3" in text
