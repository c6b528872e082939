"""Tests of the comparator layout script"""

import os

import pytest

import comparator as comparator_layout
from layout_checks import schematic_sizes, written_cell

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# drawn metal of the two nets of a pair may differ by this share
LENGTH_TOLERANCE = 0.01


@pytest.fixture(scope="module")
def drawn():
    print("drawing the comparator")
    return comparator_layout.build()


def mirror_faults(devices):
    """Devices with no partner of the same size at the mirrored place"""
    faults = []
    for name, x, y, width, length in devices:
        partner = comparator_layout.mirrored(name)
        if not any(other == partner and other_x == pytest.approx(-x, abs=1e-3)
                   and other_y == pytest.approx(y, abs=1e-3)
                   and (other_width, other_length) == pytest.approx((width, length))
                   for other, other_x, other_y, other_width, other_length in devices):
            faults.append(name)
    return faults


def test_every_device_has_its_mirror_partner(drawn):
    _, drawing = drawn
    print(f"{len(drawing.devices)} fingers")
    assert mirror_faults(drawing.devices) == []


def test_moved_device_is_caught():
    devices = [("xinp", -3.0, 5.0, 4.0, 0.5), ("xinn", 3.0, 5.0, 4.0, 0.5),
               ("xlna", -6.0, 5.0, 1.0, 0.15), ("xlnb", 6.5, 5.0, 1.0, 0.15)]
    assert mirror_faults(devices) == ["xlna", "xlnb"]


def test_resized_device_is_caught():
    devices = [("xinp", -3.0, 5.0, 4.0, 0.5), ("xinn", 3.0, 5.0, 4.2, 0.5)]
    assert mirror_faults(devices) == ["xinp", "xinn"]


@pytest.mark.parametrize("first, second", comparator_layout.PAIRS)
def test_matched_nets_have_equal_metal(drawn, first, second):
    _, drawing = drawn
    lengths = comparator_layout.wire_lengths(drawing.wires)
    print(f"{first} {lengths.get(first, 0):.2f} um, {second} {lengths.get(second, 0):.2f} um")
    assert lengths.get(first, 0) == pytest.approx(lengths.get(second, 0), rel=LENGTH_TOLERANCE)


def unmirrored_wires(wires, spared):
    """Wires with no wire of the mirrored net at the mirrored place, except within spared of the axis"""
    drawn = {(net, layer, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))
             for net, layer, x0, y0, x1, y1 in wires}
    return sorted(wire for wire in drawn if max(-wire[2], wire[4]) > spared and (
        comparator_layout.mirrored(wire[0]), wire[1], -wire[4], wire[3], -wire[2], wire[5]) not in drawn)


def test_wires_mirror_away_from_the_crossovers(drawn):
    _, drawing = drawn
    spared = comparator_layout.CROSSOVER + comparator_layout.STUB / 2
    print(f"{len(drawing.wires)} wires, crossovers within {spared} um of the axis")
    assert unmirrored_wires(drawing.wires, spared) == []


def test_unmatched_wire_is_caught():
    wires = [("latcha", (68, 20), -3.0, 1.0, -2.0, 1.3), ("latchb", (68, 20), 2.0, 1.0, 3.0, 1.3),
             ("seta", (68, 20), -5.0, 2.0, -4.0, 2.3), ("setb", (68, 20), 4.0, 2.5, 5.0, 2.8)]
    assert [wire[0] for wire in unmirrored_wires(wires, 0.8)] == ["seta", "setb"]


def test_wired_pairs_are_drawn(drawn):
    _, drawing = drawn
    lengths = comparator_layout.wire_lengths(drawing.wires)
    for net in ("sidea", "latcha", "seta", "setab", "outp", "inp"):
        assert lengths.get(net, 0) > 1.0, net


def test_every_port_labelled_in_order(drawn, tmp_path):
    library, _ = drawn
    cell = written_cell(library, tmp_path, "comparator")
    for texttype in (5, 16):
        texts = [label.text for label in cell.labels if (label.layer, label.texttype) == (70, texttype)]
        print(f"met3 labels of purpose {texttype}: {texts}")
        assert texts == comparator_layout.PORTS


def test_ports_follow_the_subcircuit():
    with open(os.path.join(ROOT, "design", "comparator.sp")) as schematic:
        line = next(line for line in schematic if line.startswith(".subckt comparator"))
    assert line.split()[2:] == comparator_layout.PORTS


def test_drawn_sizes_follow_the_schematic(drawn):
    _, drawing = drawn
    with open(os.path.join(ROOT, "design", "comparator.sp")) as schematic:
        sizes = schematic_sizes(schematic.read())
    widths = {}
    for name, _, _, width, length in drawing.devices:
        assert length == pytest.approx(sizes[name][1]), name
        widths[name] = widths.get(name, 0.0) + width
    assert set(widths) == set(sizes)
    for name, (width, _, _) in sorted(sizes.items()):
        print(f"{name}: drawn {widths[name]} um against {width} um")
        assert widths[name] == pytest.approx(width)


def test_garbled_schematic_size_refused():
    with pytest.raises(ValueError):
        schematic_sizes("xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=two l=0.15\n")
