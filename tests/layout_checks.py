"""Shared checks of the layout scripts' tests"""

import gdstk
import pytest

# matched devices of both OTAs: gate, drain and source of each half
MATCHED = [
    ("input pair", ("inp", "dn", "tail"), ("inn", "dp", "tail")),
    ("NMOS cascodes", ("casc_gate", "outp", "dp"), ("casc_gate", "outn", "dn")),
    ("PMOS cascodes", ("vbp_casc", "outp", "lp"), ("vbp_casc", "outn", "ln")),
    ("lower loads", ("cmfb", "lp", "map"), ("cmfb", "ln", "man")),
    ("upper loads", ("cmfb", "map", "vdd"), ("cmfb", "man", "vdd")),
]

# schematic instances of each entry of the OTAs' size tables
OTA_DEVICES = {
    "tail": ["xtail"], "pair": ["xinp", "xinn"], "ncasc": ["xcnp", "xcnn"], "pcasc": ["xcpp", "xcpn"],
    "load_upper": ["xlap", "xlan"], "load_lower": ["xlbp", "xlbn"],
    "casc_source": ["xcsrc"], "casc_diode": ["xcdio"],
}


def written_cell(library, folder, name):
    """The top cell of a library after a round trip through a GDS file"""
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    cell = gdstk.read_gds(str(path)).top_level()[0]
    assert cell.name == name
    return cell


def fingers_of(fingers, gate, first, second):
    return [(x, y, w) for net, left, right, x, y, w in fingers
            if net == gate and {left, right} == {first, second}]


def centroid(points):
    assert points, "no fingers found"
    total = sum(w for _, _, w in points)
    return (sum(x * w for x, _, w in points) / total, sum(y * w for _, y, w in points) / total)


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


def assert_shared_centroid(fingers, name, positive, negative):
    first = centroid(fingers_of(fingers, *positive))
    second = centroid(fingers_of(fingers, *negative))
    print(f"{name}: {first} and {second}")
    assert first == pytest.approx(second, abs=1e-3)
