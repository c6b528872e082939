"""Inversion-coefficient labels against the sizing tables"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import size  # noqa: E402
import sweep  # noqa: E402
from spicedata import SpiceDataError, column, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "sizing" / "report"
DECK = ROOT / "sizing" / "operating_point.sp"
TOLERANCE = 0.10

# each labelled block and its instance in the operating-point deck
BLOCKS = {
    "bias": "xbias",
    "vcm_buffer": "xbias.xbuffer",
    "ota1": "xota1",
    "trimdac": "xota1.xtrim",
    "ota2": "xota2",
}
INCLUDES = ["capacitor_arrays", "tgate", "cmfb", "trimdac", "ota1", "ota2", "vcm_buffer", "bias"]

LABEL = re.compile(r"\bIC (\d+(?:\.\d+)?)\b[^,]*, L (\d+(?:\.\d+)?)")
DEVICE = re.compile(r"^(x\S+)\s+(?:\S+\s+){4}sky130_fd_pr__([np]fet)_01v8\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")

# log lines that mean the DC solution is not a true operating point
FAILED_OP = ("transient op", "failed", "no convergence", "timestep too small", "error")


class ReportError(SpiceDataError):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_labels(text, block):
    """Labelled MOS devices of one subcircuit file.

    A comment with "IC x, L y" labels every device line that follows it, up
    to the next comment or blank line.
    """
    devices = []
    label = None
    for line in logical_lines(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            match = LABEL.search(stripped) if stripped else None
            label = (float(match.group(1)), float(match.group(2))) if match else None
            continue
        match = DEVICE.match(stripped)
        if not match:
            label = None
            continue
        if label is None:
            continue
        parameters = dict(PARAMETER.findall(match.group(3)))
        try:
            width, length = float(parameters["w"]), float(parameters["l"])
            fingers = int(parameters.get("nf", 1))
        except (KeyError, ValueError):
            raise ReportError(f"{block}: {match.group(1)} has no numeric w and l") from None
        devices.append({
            "block": block, "name": match.group(1), "kind": match.group(2),
            "w": width, "l": length, "nf": fingers,
            "label_ic": label[0], "label_l": label[1],
        })
    return devices


def labelled_devices(design=ROOT / "design"):
    devices = []
    for block in BLOCKS:
        path = Path(design) / f"{block}.sp"
        if not path.is_file():
            raise ReportError(f"{path}: no such file")
        devices += parse_labels(path.read_text(), block)
    if not devices:
        raise ReportError("no labelled device found")
    return devices


def probe(device):
    return f"@m.{BLOCKS[device['block']]}.{device['name']}.msky130_fd_pr__{device['kind']}_01v8[id]"


def deck(devices, library):
    """Operating-point deck at tt, at trim code 16 and then code 15"""
    lines = ["* operating point for the sizing report", f".lib {library} tt", ".temp 27",
             ".param vdd=1.8"]
    lines += [f".include {ROOT / 'design' / name}.sp" for name in INCLUDES]
    lines += [f".include {DECK}", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "save all"]
    names = [f"d{index}" for index in range(len(devices))]

    # record every drain current at both codes
    for code, settings in ((16, []), (15, [("vt4", 0), ("vtb4", 1.8)] + [
            (f"v{prefix}{bit}", value) for bit in range(4)
            for prefix, value in (("t", 1.8), ("tb", 0))])):
        lines += [f"alter {source} dc = {value}" for source, value in settings]
        lines.append("op")
        lines += [f"let {name} = {probe(device)}" for name, device in zip(names, devices)]
        lines.append("let cm1 = (v(outp1) + v(outn1))/2 - v(vcm_out)")
        lines.append("let cm2 = (v(outp2) + v(outn2))/2 - v(vcm_out)")
        lines.append("let gate1 = v(cmfb1) - v(vb_cm)")
        lines.append("let gate2 = v(cmfb2) - v(vb_cm)")
        for start in range(0, len(names), 20):
            chunk = " ".join(names[start:start + 20])
            lines.append(f"wrdata code{code}_{start // 20}.txt {chunk}")
        lines.append(f"wrdata code{code}_cm.txt cm1 cm2 gate1 gate2")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def check_log(text):
    for line in text.splitlines():
        lowered = line.lower()
        for phrase in FAILED_OP:
            if phrase in lowered:
                raise ReportError(f"operating point did not converge: {line.strip()}")


def read_currents(folder, code, count):
    """Drain currents in A (magnitudes) at one trim code, device order kept"""
    currents = []
    for start in range(0, count, 20):
        table = read_table(os.path.join(folder, f"code{code}_{start // 20}.txt"))
        for index in range(start, min(start + 20, count)):
            values = column(table, f"d{index}")
            if len(values) != 1:
                raise ReportError(f"code {code}: d{index} has {len(values)} values, not one")
            currents.append(abs(values[0]))
    table = read_table(os.path.join(folder, f"code{code}_cm.txt"))
    for name in ("cm1", "cm2"):
        if abs(column(table, name)[0]) > 0.010:
            raise ReportError(f"code {code}: output common mode {name} is "
                              f"{column(table, name)[0] * 1e3:.1f} mV from vcm_out")
    return currents


def inversion(device, current, folder):
    """IC = I_D / (I0 W/L) from the tables in folder"""
    if current <= 0:
        raise ReportError(f"{device['block']} {device['name']}: no drain current")
    per_square = size.current_per_square(device["kind"], device["l"], folder)
    return current / (per_square * device["w"] / device["l"])


def compare(devices, currents, folder):
    """Rows of the report with the disagreement of each label"""
    rows = []
    for device, current in zip(devices, currents):
        try:
            coefficient = inversion(device, current, folder)
        except ValueError as error:
            raise ReportError(f"{device['block']} {device['name']}: {error}") from None
        rows.append(dict(device, current=current, table_ic=coefficient,
                         error=coefficient / device["label_ic"] - 1,
                         length_ok=abs(device["label_l"] - device["l"]) < 1e-9))
    return rows


def worst(rows):
    if not rows:
        raise ReportError("no rows")
    return max(rows, key=lambda row: abs(row["error"]))


def format_rows(rows):
    lines = [f"{'block':8} {'device':8} {'kind':4} {'W/L (nf)':>16} {'I_D uA':>8} "
             f"{'label':>6} {'table':>7} {'diff':>7}"]
    for row in rows:
        geometry = f"{row['w']:g}/{row['l']:g}" + (f" ({row['nf']})" if row["nf"] > 1 else "")
        flag = "" if abs(row["error"]) <= TOLERANCE else "  off"
        flag += "" if row["length_ok"] else f"  label L {row['label_l']:g}"
        lines.append(f"{row['block']:8} {row['name']:8} {row['kind']:4} {geometry:>16} "
                     f"{row['current'] * 1e6:8.3f} {row['label_ic']:6.3g} {row['table_ic']:7.3g} "
                     f"{100 * row['error']:+6.1f}%{flag}")
    return "\n".join(lines)


def simulate(devices):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / ".spiceinit").write_text(sweep.SPICEINIT)
    for stale in OUTPUT.glob("code*.txt"):
        stale.unlink()
    path = OUTPUT / "report.sp"
    path.write_text(deck(devices, sweep.library()))
    print(f"running the operating point of {len(devices)} labelled devices", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=OUTPUT,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (OUTPUT / "report.log").write_text(log)
    if result.returncode != 0:
        raise ReportError(f"ngspice exit {result.returncode} (see {OUTPUT / 'report.log'})")
    check_log(log)
    return [max(pair) for pair in zip(read_currents(OUTPUT, 16, len(devices)),
                                      read_currents(OUTPUT, 15, len(devices)))]


def load_gates(rows, folder=OUTPUT):
    """Each OTA's load gate against vb_cm at code 16, with the currents a finger behind it

    vb_cm comes from one finger of the self-cascode load fed from the bench
    current, while the loads carry the tail's current, so the two agree only
    as far as the two mirror chains do. The common-mode feedback moves each
    cmfb node by the difference, and the output common mode sits that far
    from vcm_out while converting.
    """
    table = read_table(os.path.join(folder, "code16_cm.txt"))
    current = {(row["block"], row["name"]): row["current"] / row["nf"] for row in rows}
    lines = []
    for stage, ota in ((1, "ota1"), (2, "ota2")):
        gate = column(table, f"gate{stage}")
        if len(gate) != 1:
            raise ReportError(f"gate{stage} has {len(gate)} values, not one")
        finger = current.get((ota, "xlbp"))
        replica = current.get(("bias", "xrlb"))
        if finger is None or replica is None:
            raise ReportError(f"no labelled load finger of {ota} or of the bias replica")
        lines.append(f"{ota} load gate {1e3 * gate[0]:+.2f} mV from vb_cm at tt, "
                     f"{1e6 * finger:.3f} uA a load finger against {1e6 * replica:.3f} uA in the replica")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(size.TABLES), help="folder of the sizing tables")
    args = parser.parse_args(arguments)
    try:
        devices = labelled_devices()
        currents = simulate(devices)
        rows = compare(devices, currents, args.tables)
        gates = load_gates(rows)
    except (ReportError, SpiceDataError, ValueError, FileNotFoundError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"tables: {args.tables}")
    print(format_rows(rows))
    largest = worst(rows)
    outside = [row for row in rows if abs(row["error"]) > TOLERANCE or not row["length_ok"]]
    print(f"worst: {largest['block']} {largest['name']} label {largest['label_ic']:g}, "
          f"table {largest['table_ic']:.3g} ({100 * largest['error']:+.1f}%)")
    print(f"{len(outside)} of {len(rows)} labels outside {100 * TOLERANCE:g}% or with the wrong L")
    for line in gates:
        print(line)
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
