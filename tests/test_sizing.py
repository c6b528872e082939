"""Inversion-coefficient sizing"""

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import ispec  # noqa: E402
import size  # noqa: E402

CASES = ROOT / "tests" / "cases"
TABLES = CASES / "sizing_tables"
TOLERANCE = 0.03


def close(value, expected, tolerance=TOLERANCE):
    return abs(value / expected - 1) <= tolerance


def ekv_efficiency(coefficient, slope_factor):
    root = numpy.sqrt(coefficient)
    return (1 - numpy.exp(-root)) / (slope_factor * ispec.THERMAL_VOLTAGE * root)


def ekv_sweep(specific, slope_factor, lowest=1e-4, highest=1e3, points=700):
    coefficient = numpy.logspace(math.log10(lowest), math.log10(highest), points)
    current = coefficient * specific
    return current, current * ekv_efficiency(coefficient, slope_factor)


def write_sweep(path, current, gm):
    lines = [" v-sweep vgs id gm gds cgg cgso cgdo cgbo"]
    for index, (drain, transconductance) in enumerate(zip(current, gm)):
        values = [0.002 * index, 0.002 * index, drain, transconductance,
                  drain / 50, 1e-14, 1e-15, 1e-15, 1e-20]
        lines.append(" ".join(f"{value:.8e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


# asymptote extraction on known curves

@pytest.mark.parametrize("specific, slope_factor", [(2.5e-6, 1.35), (6.4e-6, 1.42), (1e-6, 2.2)])
def test_ekv_curve_recovered(specific, slope_factor):
    current, gm = ekv_sweep(specific, slope_factor)
    result = ispec.extract(current, gm, 10.0, 1.0)
    print(f"I_spec {result['ispec']:.4g} (true {specific:.4g}), n {result['n']:.4f} (true {slope_factor})")
    assert close(result["ispec"], specific)
    assert close(result["i0"], specific * 1.0 / 10.0)
    assert close(result["n"], slope_factor, 0.01)


def test_bound_rejects_factor_of_two():
    current, gm = ekv_sweep(2.5e-6, 1.35)
    result = ispec.extract(current, gm, 10.0, 1.0)
    assert not close(2 * result["ispec"], 2.5e-6)
    assert not close(0.5 * result["ispec"], 2.5e-6)


def test_ispec_follows_the_curve():
    low = ispec.extract(*ekv_sweep(1e-6, 1.4), 10.0, 1.0)
    high = ispec.extract(*ekv_sweep(4e-6, 1.4), 10.0, 1.0)
    assert close(high["ispec"] / low["ispec"], 4.0)


def test_shoulder_in_moderate_inversion_skipped():
    # flatten gm/ID into a shoulder near IC 0.05, as the kit's pfet shows
    specific = 1e-6
    current, gm = ekv_sweep(specific, 1.25, lowest=1e-6)
    shoulder = 1 - 0.4 * numpy.exp(-numpy.log10(current / (0.05 * specific)) ** 2 / 0.5)
    result = ispec.extract(current, gm * shoulder, 10.0, 1.0)
    print(f"I_spec {result['ispec']:.4g} (true {specific:.4g}), n {result['n']:.4f} (true 1.25)")
    assert close(result["ispec"], specific)
    assert close(result["n"], 1.25, 0.01)


def test_committed_slope_factors_near_body_effect():
    # the body effect gives n of about 1.25 for both devices at tt
    lines = (ROOT / "sizing" / "tables" / "ispec.csv").read_text().splitlines()
    rows = [line.split(",") for line in lines if line.startswith(("nfet_01v8,", "pfet_01v8,"))]
    assert len(rows) >= 12
    for device, length, _, slope_factor in rows:
        print(f"{device} L {length}: n {slope_factor}")
        assert 1.15 < float(slope_factor) < 1.5


def test_sweep_file_recovered(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, *ekv_sweep(3e-6, 1.45))
    result = ispec.extract_file(path, 10.0, 2.0)
    assert close(result["i0"], 3e-6 * 2.0 / 10.0)


# sweeps that must fail

@pytest.mark.parametrize("name", ["sizing_missing.txt", "sizing_empty.txt", "sizing_garbled.txt",
                                  "sizing_ragged.txt", "sizing_nonmonotonic.txt"])
def test_bad_sweep_raises(name):
    with pytest.raises(ispec.SweepError):
        ispec.extract_file(CASES / name, 10.0, 1.0)


def test_sweep_without_strong_inversion_raises():
    with pytest.raises(ispec.SweepError):
        ispec.extract(*ekv_sweep(1e-6, 1.4, highest=3.0), 10.0, 1.0)


def test_sweep_without_weak_inversion_raises():
    with pytest.raises(ispec.SweepError):
        ispec.extract(*ekv_sweep(1e-6, 1.4, lowest=0.3), 10.0, 1.0)


def test_reversed_sweep_raises():
    current, gm = ekv_sweep(1e-6, 1.4)
    with pytest.raises(ispec.SweepError):
        ispec.extract(current[::-1], gm[::-1], 10.0, 1.0)


# widths from the test table (I0 1 uA at L 0.5, 0.4 uA at L 2)

def test_width_known_case():
    assert size.width("nfet", 10e-6, 1.0, 0.5, TABLES) == pytest.approx(5.0, rel=1e-6)
    assert size.width("nfet_01v8", 10e-6, 1.0, 2.0, TABLES) == pytest.approx(50.0, rel=1e-6)


def test_width_scaling():
    base = size.width("nfet", 10e-6, 1.0, 0.5, TABLES)
    assert size.width("nfet", 20e-6, 1.0, 0.5, TABLES) == pytest.approx(2 * base, rel=1e-6)
    assert size.width("nfet", 10e-6, 4.0, 0.5, TABLES) == pytest.approx(base / 4, rel=1e-6)


def test_width_between_lengths():
    # I0 runs on log L, so L 1 sits at the geometric mean
    expected = 1.0 * 10e-6 / (1.0 * math.sqrt(1e-6 * 4e-7))
    assert size.width("nfet", 10e-6, 1.0, 1.0, TABLES) == pytest.approx(expected, rel=1e-6)


def test_performance_at_table_point():
    efficiency, transit = size.performance("nfet", 1.0, 2.0, TABLES)
    assert efficiency == pytest.approx(17.0, rel=1e-6)
    assert transit == pytest.approx(1e8, rel=1e-6)


@pytest.mark.parametrize("arguments", [("nokit", 1e-6, 1.0, 1.0), ("nfet", 1e-6, 1.0, 8.0),
                                       ("nfet", -1e-6, 1.0, 1.0), ("nfet", 1e-6, 0.0, 1.0)])
def test_width_bad_arguments_raise(arguments):
    with pytest.raises(ValueError):
        size.width(*arguments, folder=TABLES)


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        size.width("pfet", 1e-6, 1.0, 1.0, tmp_path)
