"""Tests of the ota1 layout script"""

import importlib.util
import os

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("ota1_layout", os.path.join(ROOT, "layout", "ota1.py"))
ota1_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ota1_layout)


@pytest.fixture(scope="module")
def drawn():
    print("drawing ota1")
    return ota1_layout.build()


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
    path = tmp_path / "ota1.gds"
    library.write_gds(str(path))
    cell = gdstk.read_gds(str(path)).top_level()[0]
    labels = {label.text for label in cell.labels}
    assert labels == set(ota1_layout.PORTS)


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
    with open(os.path.join(ROOT, "design", "ota1.sp")) as schematic:
        sizes = schematic_sizes(schematic.read())
    for instance in SCHEMATIC_DEVICES[name]:
        print(f"{name}: {instance} {sizes[instance]} against {ota1_layout.SIZES[name]}")
        assert sizes[instance] == pytest.approx(ota1_layout.SIZES[name])


def test_garbled_schematic_size_refused():
    with pytest.raises(ValueError):
        schematic_sizes("xtail tail vbn_tail vss vss sky130_fd_pr__nfet_01v8 w=80 l=one nf=4\n")
