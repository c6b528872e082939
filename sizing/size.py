"""Device width from inversion coefficient"""

import csv
import math
import sys
from pathlib import Path

import numpy

TABLES = Path(__file__).resolve().parent / "tables"
MINIMUM_WIDTH = 0.42


def device_name(device):
    name = device if device.endswith("_01v8") else f"{device}_01v8"
    if name not in ("nfet_01v8", "pfet_01v8"):
        raise ValueError(f"unknown device {device} (nfet or pfet)")
    return name


def load(device, folder=TABLES):
    """Lengths, I0, IC grid, gm/ID and fT rows of one device table"""
    path = Path(folder) / f"{device_name(device)}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such table (run python3 sizing/tables.py)")
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise ValueError(f"{path}: no rows")
    coefficients = [float(key[len("gm_id_"):]) for key in rows[0] if key.startswith("gm_id_")]
    return {
        "length": numpy.array([float(row["l_um"]) for row in rows]),
        "i0": numpy.array([float(row["i0_a"]) for row in rows]),
        "ic": numpy.array(coefficients),
        "gm_id": numpy.array([[float(row[f"gm_id_{c:g}"]) for c in coefficients] for row in rows]),
        "ft": numpy.array([[float(row[f"ft_{c:g}"]) for c in coefficients] for row in rows]),
    }


def check_range(name, value, grid):
    if not grid[0] * (1 - 1e-9) <= value <= grid[-1] * (1 + 1e-9):
        raise ValueError(f"{name} {value:g} outside the table ({grid[0]:g} to {grid[-1]:g})")


def along_length(table, values, length):
    """Interpolate a per-length column on log L"""
    check_range("L", length, table["length"])
    return numpy.interp(math.log(length), numpy.log(table["length"]), values)


def current_per_square(device, length, folder=TABLES):
    table = load(device, folder)
    return math.exp(along_length(table, numpy.log(table["i0"]), length))


def width(device, current, ic, length, folder=TABLES):
    """W in um for drain current in A at inversion coefficient ic and L in um"""
    if current <= 0 or ic <= 0 or length <= 0:
        raise ValueError("current, IC and L must be positive")
    return length * current / (ic * current_per_square(device, length, folder))


def performance(device, ic, length, folder=TABLES):
    """gm/ID in 1/V and fT in Hz at ic and L, interpolated on log IC and log L"""
    table = load(device, folder)
    check_range("IC", ic, table["ic"])
    logs = numpy.log(table["ic"])
    efficiency = [numpy.interp(math.log(ic), logs, row) for row in table["gm_id"]]
    transit = [numpy.interp(math.log(ic), logs, numpy.log(row)) for row in table["ft"]]
    return (float(along_length(table, efficiency, length)),
            float(math.exp(along_length(table, transit, length))))


def main(arguments):
    if len(arguments) != 4:
        print("usage: python3 sizing/size.py nfet|pfet ID_A IC L_um", file=sys.stderr)
        return 2
    device = arguments[0]
    current, ic, length = (float(value) for value in arguments[1:])
    result = width(device, current, ic, length)
    efficiency, transit = performance(device, ic, length)
    print(f"{device_name(device)} ID {current:g} A, IC {ic:g}, L {length:g} um")
    print(f"W = {result:.3g} um")
    print(f"gm/ID = {efficiency:.3g} 1/V (gm {efficiency * current:.3g} S)")
    print(f"fT = {transit:.3g} Hz")
    if result < MINIMUM_WIDTH:
        print(f"note: W is below the minimum width {MINIMUM_WIDTH} um")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ValueError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
