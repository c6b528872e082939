"""Reading ngspice wrdata tables"""

import math
import os
import sys


class SpiceDataError(Exception):
    pass


def read_table(path):
    """Return {name: list} from a wrdata file written with wr_singlescale and wr_vecnames.

    A name that stands twice in a row is a complex vector (real, imaginary)
    and comes back as a list of complex numbers.
    """
    if not os.path.isfile(path):
        raise SpiceDataError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise SpiceDataError(f"{path}: no data rows")

    names = lines[0]
    width = len(names)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise SpiceDataError(f"{path}:{number}: {len(fields)} columns, header has {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpiceDataError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise SpiceDataError(f"{path}:{number}: value not finite")
        rows.append(values)

    # group repeated names into complex columns
    table = {}
    column = 0
    while column < width:
        name = names[column]
        if column + 1 < width and names[column + 1] == name:
            table[name] = [complex(row[column], row[column + 1]) for row in rows]
            column += 2
        else:
            if name in table:
                raise SpiceDataError(f"{path}: column {name} stands twice")
            table[name] = [row[column] for row in rows]
            column += 1
    return table


def column(table, name):
    """One column of a table, failing plainly when the bench did not write it"""
    if name not in table:
        raise SpiceDataError(f"column {name} missing (have {', '.join(sorted(table))})")
    return table[name]


def run_dir():
    """The folder of the current signoff run, from SIGNOFF_DIR or the working folder"""
    return os.environ.get("SIGNOFF_DIR", os.getcwd())


def report(label, compute, digits=6):
    """Print the figures that compute() returns, or no figure and exit status 1"""
    try:
        figures = compute()
    except SpiceDataError as error:
        print(f"{label}: no figure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")
    return 0
