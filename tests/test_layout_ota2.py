"""Tests of the ota2 layout script"""

import importlib.util
import os

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("ota2_layout", os.path.join(ROOT, "layout", "ota2.py"))
ota2_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ota2_layout)


@pytest.fixture(scope="module")
def drawn():
    print("drawing ota2")
    return ota2_layout.build()


def fingers_of(fingers, gate, first, second):
    return [(x, y, w) for net, left, right, x, y, w in fingers
            if net == gate and {left, right} == {first, second}]


def centroid(points):
    assert points, "no fingers found"
    total = sum(w for _, _, w in points)
    return (sum(x * w for x, _, w in points) / total, sum(y * w for _, y, w in points) / total)


MATCHED = [
    ("input pair", ("inp", "dn", "tail"), ("inn", "dp", "tail")),
    ("NMOS cascodes", ("casc_gate", "outp", "dp"), ("casc_gate", "outn", "dn")),
    ("PMOS cascodes", ("vbp_casc", "outp", "lp"), ("vbp_casc", "outn", "ln")),
    ("lower loads", ("cmfb", "lp", "map"), ("cmfb", "ln", "man")),
    ("upper loads", ("cmfb", "map", "vdd"), ("cmfb", "man", "vdd")),
]


@pytest.mark.parametrize("name, positive, negative", MATCHED)
def test_matched_devices_share_a_centroid(drawn, name, positive, negative):
    _, fingers = drawn
    first = centroid(fingers_of(fingers, *positive))
    second = centroid(fingers_of(fingers, *negative))
    print(f"{name}: {first} and {second}")
    assert first == pytest.approx(second, abs=1e-3)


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
    path = tmp_path / "ota2.gds"
    library.write_gds(str(path))
    cell = gdstk.read_gds(str(path)).top_level()[0]
    assert cell.name == "ota2"
    labels = {(label.text, label.layer, label.texttype) for label in cell.labels}
    for port in ota2_layout.PORTS:
        print(f"label {port}")
        assert (port, 70, 5) in labels and (port, 70, 16) in labels
    assert {text for text, _, _ in labels} == set(ota2_layout.PORTS)


SCHEMATIC_DEVICES = {
    "tail": ["xtail"], "pair": ["xinp", "xinn"], "ncasc": ["xcnp", "xcnn"], "pcasc": ["xcpp", "xcpn"],
    "load_upper": ["xlap", "xlan"], "load_lower": ["xlbp", "xlbn"],
    "casc_source": ["xcsrc"], "casc_diode": ["xcdio"],
}


def schematic_sizes(text):
    """w, l and nf of every MOS line of a subcircuit, by instance name"""
    sizes = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x") or "fet_01v8" not in line:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        try:
            sizes[fields[0]] = (float(values["w"]), float(values["l"]), int(values.get("nf", 1)))
        except (KeyError, ValueError):
            raise ValueError(f"{fields[0]}: no numeric w, l and nf") from None
    return sizes


@pytest.mark.parametrize("name", sorted(SCHEMATIC_DEVICES))
def test_schematic_fingers_follow_the_table(name):
    with open(os.path.join(ROOT, "design", "ota2.sp")) as schematic:
        sizes = schematic_sizes(schematic.read())
    for instance in SCHEMATIC_DEVICES[name]:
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
