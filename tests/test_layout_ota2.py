"""Tests of the ota2 layout script"""

import os

import pytest

import ota2 as ota2_layout
from layout_checks import (MATCHED, OTA_DEVICES, assert_shared_centroid,
                           fingers_of, schematic_sizes, written_cell)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def drawn():
    print("drawing ota2")
    return ota2_layout.build()


@pytest.mark.parametrize("name, positive, negative", MATCHED)
def test_matched_devices_share_a_centroid(drawn, name, positive, negative):
    assert_shared_centroid(drawn[1], name, positive, negative)


def test_load_order_balanced():
    slots = [index for index, letter in enumerate(ota2_layout.LOAD_ORDER)]
    middle = len(slots) // 2
    assert ota2_layout.LOAD_ORDER[middle] == "D"
    for letter in "AB":
        found = [index for index in slots if ota2_layout.LOAD_ORDER[index] == letter]
        print(f"{letter}: slots {found}")
        assert len(found) == ota2_layout.SIZES["load_upper"][2]
        assert sum(found) == middle * len(found)


def test_dummies_on_the_supply(drawn):
    _, fingers = drawn
    for net, left, right, _, _, _ in fingers:
        if net in ("vdd", "vss"):
            assert left == right == net, f"dummy gated by {net} between {left} and {right}"


@pytest.mark.parametrize("gate, first, second, name", [
    ("inp", "dn", "tail", "pair"),
    ("vbn_tail", "tail", "vss", "tail"),
    ("casc_gate", "outp", "dp", "ncasc"),
    ("vbp_casc", "outn", "ln", "pcasc"),
    ("cmfb", "map", "vdd", "load_upper"),
    ("cmfb", "ln", "man", "load_lower"),
    ("vbp_dac", "casc_gate", "vdd", "casc_source"),
])
def test_drawn_widths_follow_the_table(drawn, gate, first, second, name):
    _, fingers = drawn
    found = fingers_of(fingers, gate, first, second)
    width, _, count = ota2_layout.SIZES[name]
    assert len(found) == count
    assert sum(w for _, _, w in found) == pytest.approx(width, rel=1e-3)


def test_off_grid_split_refused(monkeypatch):
    monkeypatch.setitem(ota2_layout.SIZES, "tail", (0.42, 1, 8))
    with pytest.raises(ValueError):
        ota2_layout.finger_width("tail")


def test_ports_follow_the_schematic():
    with open(os.path.join(ROOT, "design", "ota2.sp")) as schematic:
        line = next(line for line in schematic if line.startswith(".subckt ota2 "))
    assert ota2_layout.PORTS == line.split()[2:]


def test_every_port_labelled(drawn, tmp_path):
    library, _ = drawn
    cell = written_cell(library, tmp_path, "ota2")
    labels = {(label.text, label.layer, label.texttype) for label in cell.labels}
    for port in ota2_layout.PORTS:
        print(f"label {port}")
        assert (port, 70, 5) in labels and (port, 70, 16) in labels
    assert {text for text, _, _ in labels} == set(ota2_layout.PORTS)


@pytest.mark.parametrize("name", sorted(OTA_DEVICES))
def test_schematic_fingers_follow_the_table(name):
    with open(os.path.join(ROOT, "design", "ota2.sp")) as schematic:
        sizes = schematic_sizes(schematic.read())
    for instance in OTA_DEVICES[name]:
        print(f"{name}: {instance} {sizes[instance]} against {ota2_layout.SIZES[name]}")
        assert sizes[instance] == pytest.approx(ota2_layout.SIZES[name])


def test_schematic_has_no_estimated_wire_loads():
    with open(os.path.join(ROOT, "design", "ota2.sp")) as schematic:
        capacitors = [line for line in schematic if line.lower().startswith("c")]
    assert capacitors == []


@pytest.mark.parametrize("replica, instance", [
    ("xrinp", "xinp"), ("xrinn", "xinn"), ("xrcnp", "xcnp"), ("xrcnn", "xcnn"),
])
def test_reset_bench_replicas_follow_the_schematic(replica, instance):
    with open(os.path.join(ROOT, "design", "ota2.sp")) as schematic:
        sizes = schematic_sizes(schematic.read())
    with open(os.path.join(ROOT, "benches", "ota2_reset.sp")) as bench:
        replicas = schematic_sizes(bench.read())
    print(f"{replica} {replicas[replica]} against {instance} {sizes[instance]}")
    assert replicas[replica] == sizes[instance]
