#!/usr/bin/env python3
"""Block benches at the crossings of the supply, temperature and passive ranges"""

import argparse
import os
import re
import subprocess
import sys

CONFIG = "benches/crossings.toml"
OUT = "build/crossings"

CORNERS = [
    ("ss_cold", "ss, 1.62 V, -40 C, resistors and capacitors high"),
    ("ff_hot_low_supply", "ff, 1.62 V, 85 C, resistors and capacitors low"),
    ("ss_cold_low_passives", "ss, 1.62 V, -40 C, resistors and capacitors low"),
    ("ff_hot_high_passives", "ff, 1.98 V, 85 C, resistors and capacitors high"),
]

BENCHES = [
    "tgate", "clkgen", "comparator", "comparator_offset", "ota1_gain", "ota1_loop",
    "ota2_gain", "ota2_loop", "ota2_reset", "vcm_buffer_loop", "settling", "frontend_offset", "startup",
]

# split on pipes that markdown has not escaped
CELL_SPLIT = re.compile(r"(?<!\\)\|")

FIGURE_LINE = re.compile(r"^(\w+) (\w+): (.*)$")
FAILED_LINE = re.compile(r"^(\w+) (\w+).*\b(\d+) of (\d+) runs? failed: (.*)$")


class CrossingError(Exception):
    pass


def read_rows(path):
    """Rows of signoff's own table: description, limit, value with unit, and its status"""
    if not os.path.isfile(path):
        raise CrossingError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise CrossingError(f"{path}: no table")
    for line in lines[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in CELL_SPLIT.split(line.strip().strip("|"))]
        if len(cells) != 8:
            raise CrossingError(f"{path}: row with {len(cells)} cells: {line}")
        about, limit, worst, unit, _where, _least, _greatest, status = cells
        rows.append((about, limit, f"{worst} {unit}".strip(), status))
    return rows


def read_log(text):
    """Figure lines and failed runs from the printout of one run"""
    figures, failures = [], []
    for line in text.splitlines():
        failed = FAILED_LINE.match(line)
        if failed:
            failures.append(line)
        elif FIGURE_LINE.match(line) and "=" in line:
            figures.append(line)
    return figures, failures


def run_corner(corner, cores):
    folder = os.path.join(OUT, corner)
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", "0",
               "-j", str(cores), "--out", folder]
    print(f"running {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "sim.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures, failures = read_log(result.stdout)
    if result.returncode != 0:
        failures.append(f"signoff sim exited with {result.returncode}")
    rows = read_rows(os.path.join(folder, "spec", "table.md"))
    return rows, figures, failures


def table(header, lines):
    widths = [max(len(str(line[column])) for line in [header, *lines]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    return out


def write_report(path, results, command):
    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench was run once, with ota1 extracted and the other",
        "blocks on their schematics, at the crossings that the specification's supply,",
        "temperature and passive ranges allow. This",
        "file is written by ``benches/crossings.py`` from that run, so do not edit it",
        f"by hand. It was made by ``{command}``, and the verdicts are those that",
        "``signoff sim`` printed at each crossing.",
        "",
        "Corners",
        "-------",
        "",
        *table(("Crossing", "Process, supply, temperature, passives"), CORNERS),
        "",
        "Rows",
        "----",
        "",
    ]
    for corner, (rows, figures, failures) in results.items():
        lines += [corner, "~" * len(corner), ""]
        lines += table(("Row", "Limit", "Value", "Verdict"), rows) if rows else ["No row was judged."]
        lines.append("")
        if failures:
            lines += ["Runs that failed:", ""]
            lines += [f"- ``{failure}``" for failure in failures]
            lines.append("")
        lines += ["Figures:", "", "::", ""]
        lines += [f"   {figure}" for figure in figures]
        lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--report", default="doc/crossings.rst")
    arguments = parser.parse_args()

    results = {}
    for corner, _ in CORNERS:
        try:
            results[corner] = run_corner(corner, arguments.cores)
        except CrossingError as error:
            print(f"{corner}: {error}", file=sys.stderr)
            return 1
        rows, _, failures = results[corner]
        missed = [row for row in rows if not row[3].startswith("met")]
        print(f"{corner}: {len(rows)} rows, {len(missed)} not met, {len(failures)} failed runs", flush=True)

    write_report(arguments.report, results, f"make crossings CORES={arguments.cores}")
    print(f"wrote {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
