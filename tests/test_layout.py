"""Tests of the ota1 layout script"""

import os

import pytest

import ota1 as ota1_layout
from layout_checks import (MATCHED, OTA_DEVICES, assert_shared_centroid,
                           centroid, fingers_of, schematic_sizes, written_cell)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def drawn():
    print("drawing ota1")
    return ota1_layout.build()


@pytest.mark.parametrize("name, positive, negative", MATCHED)
def test_matched_devices_share_a_centroid(drawn, name, positive, negative):
    assert_shared_centroid(drawn[1], name, positive, negative)


def test_trim_bits_centred_on_the_array(drawn):
    _, fingers = drawn
    units = [(x, y, w) for net, _, _, x, y, w in fingers if net == "vbp_dac"]
    middle = centroid(units)
    for drain in ("d4", "d3", "d2", "d1", "casc_gate"):
        found = centroid(fingers_of(fingers, "vbp_dac", drain, "vdd"))
        print(f"{drain}: {found} against {middle}")
        assert found == pytest.approx(middle, abs=1e-3)


def test_side_by_side_pair_is_caught():
    fingers = [("inp", "dn", "tail", 0.0, 0.0, 10.0), ("inp", "dn", "tail", 1.0, 0.0, 10.0),
               ("inn", "dp", "tail", 2.0, 0.0, 10.0), ("inn", "dp", "tail", 3.0, 0.0, 10.0)]
    first = centroid(fingers_of(fingers, "inp", "dn", "tail"))
    second = centroid(fingers_of(fingers, "inn", "dp", "tail"))
    assert first == pytest.approx((0.5, 0.0))
    assert first != pytest.approx(second, abs=1e-3)


@pytest.mark.parametrize("gate, first, second, name", [
    ("inp", "dn", "tail", "pair"),
    ("vbn_tail", "tail", "vss", "tail"),
    ("cmfb", "map", "vdd", "load_upper"),
    ("vbp_dac", "d4", "vdd", None),
])
def test_drawn_widths_follow_the_table(drawn, gate, first, second, name):
    _, fingers = drawn
    width = sum(w for _, _, w in fingers_of(fingers, gate, first, second))
    expected = ota1_layout.SIZES[name][0] if name else 16 * ota1_layout.SIZES["trim_unit"][0]
    assert width == pytest.approx(expected, rel=1e-3)


def test_off_grid_split_refused(monkeypatch):
    monkeypatch.setitem(ota1_layout.SIZES, "tail", (0.42, 1, 8))
    with pytest.raises(ValueError):
        ota1_layout.finger_width("tail")


def test_every_port_labelled(drawn, tmp_path):
    library, _ = drawn
    cell = written_cell(library, tmp_path, "ota1")
    labels = {label.text for label in cell.labels}
    assert labels == set(ota1_layout.PORTS)


@pytest.mark.parametrize("name", sorted(OTA_DEVICES))
def test_schematic_fingers_follow_the_table(name):
    with open(os.path.join(ROOT, "design", "ota1.sp")) as schematic:
        sizes = schematic_sizes(schematic.read())
    for instance in OTA_DEVICES[name]:
        print(f"{name}: {instance} {sizes[instance]} against {ota1_layout.SIZES[name]}")
        assert sizes[instance] == pytest.approx(ota1_layout.SIZES[name])


def test_garbled_schematic_size_refused():
    with pytest.raises(ValueError):
        schematic_sizes("xtail tail vbn_tail vss vss sky130_fd_pr__nfet_01v8 w=80 l=one nf=4\n")
