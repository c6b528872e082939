"""Technology current from gm/ID"""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from spicedata import SpiceDataError, column, read_table  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
THERMAL_VOLTAGE = BOLTZMANN * (27 + 273.15) / CHARGE

# log slope of gm/ID that counts as square law
SQUARE_LAW = -0.5
SQUARE_LAW_BAND = 0.05
MINIMUM_POINTS = 5

# log slope of gm/ID that counts as flat
FLAT_SLOPE = 0.03


class SweepError(ValueError):
    pass


def load(path):
    """Return drain current, gm and total gate capacitance of one sweep file"""
    try:
        table = read_table(str(path))
        current = numpy.abs(numpy.array(column(table, "id")))
        gm = numpy.array(column(table, "gm"))
        capacitance = sum(numpy.array(column(table, name))
                          for name in ("cgg", "cgso", "cgdo", "cgbo"))
    except SpiceDataError as error:
        raise SweepError(str(error)) from None
    return current, gm, capacitance


def check(current, gm):
    current = numpy.asarray(current, dtype=float)
    gm = numpy.asarray(gm, dtype=float)
    if current.size < 2 * MINIMUM_POINTS or current.shape != gm.shape:
        raise SweepError(f"sweep too short or ragged ({current.size} points)")
    if not (numpy.all(numpy.isfinite(current)) and numpy.all(numpy.isfinite(gm))):
        raise SweepError("sweep holds values that are not finite")
    if numpy.any(current <= 0) or numpy.any(gm <= 0):
        raise SweepError("sweep holds a current or gm that is not positive")
    if numpy.any(numpy.diff(current) <= 0):
        raise SweepError("drain current does not rise monotonically with the gate")
    return current, gm


def log_slope(current, efficiency):
    """d ln(gm/ID) / d ln(ID) at every point"""
    return numpy.gradient(numpy.log(efficiency), numpy.log(current))


def plateau(current, efficiency):
    """Weak-inversion plateau of gm/ID and the index where it ends.

    The plateau is the flat low-current end of the sweep. The kit's pfet has
    a second, nearly flat shoulder in moderate inversion (gm/ID about 17 at
    10 to 80 nA a square), which must not be taken for it. Its slope factor
    would be 2.2, while the body effect of the same device gives 1.25, as it
    does for the nfet.
    """
    slope = numpy.abs(log_slope(current, efficiency))
    if numpy.any(slope[:MINIMUM_POINTS] > FLAT_SLOPE):
        raise SweepError(f"gm/ID still slopes by {slope[:MINIMUM_POINTS].max():.3f} "
                         "at the low end, the sweep misses weak inversion")
    index = MINIMUM_POINTS
    while index < len(slope) and slope[index] <= FLAT_SLOPE:
        index += 1
    return float(numpy.mean(efficiency[:MINIMUM_POINTS])), index


def strong_asymptote(current, efficiency, start):
    """Coefficient A of gm/ID = A / sqrt(ID) on the square-law points above start"""
    slope = log_slope(current, efficiency)
    chosen = [index for index in range(start, len(current))
              if abs(slope[index] - SQUARE_LAW) <= SQUARE_LAW_BAND]
    if len(chosen) < MINIMUM_POINTS:
        raise SweepError(f"only {len(chosen)} square-law points at the high-current end")
    chosen = numpy.array(chosen)
    coefficients = numpy.log(efficiency[chosen]) + 0.5 * numpy.log(current[chosen])
    return float(numpy.exp(numpy.mean(coefficients)))


def extract(current, gm, width, length):
    """Return I_spec, I0 per square and n of one sweep.

    I_spec is the current where the weak- and strong-inversion asymptotes of
    gm/ID meet, as in "Design of Low Power Amplifier for Neural Recording
    Applications using Inversion Coefficient Methodology", section 2.3.
    """
    current, gm = check(current, gm)
    efficiency = gm / current
    if efficiency[0] < efficiency[-1]:
        raise SweepError("gm/ID rises with current, not a gate sweep from weak inversion")

    # meet the two asymptotes
    weak, index = plateau(current, efficiency)
    strong = strong_asymptote(current, efficiency, index)
    specific = (strong / weak) ** 2
    if not current[0] < specific < current[-1]:
        raise SweepError(f"I_spec {specific:.3g} A lies outside the sweep")
    return {
        "ispec": specific,
        "i0": specific * length / width,
        "n": 1.0 / (weak * THERMAL_VOLTAGE),
    }


def extract_file(path, width, length):
    current, gm, _ = load(path)
    return extract(current, gm, width, length)

