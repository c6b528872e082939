"""Gate sweeps of the 1.8 V kit devices"""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "sizing"

WIDTH = 10.0
DRAIN = 0.9
SUPPLY = 1.8
STEP = 0.002

# The short pfet leaks in weak inversion at zero gate drive, so the sweep
# starts below it to reach the flat end of gm/ID.
START = -0.4

LENGTHS = {
    "nfet_01v8": [0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0],
    "pfet_01v8": [0.15, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0],
}

# the kit's own start-up settings, which signoff runs with too
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

QUANTITIES = ["id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo"]


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise RuntimeError(f"{path}: no such file")
    return path


def sweep_file(device, length):
    return OUTPUT / f"{device}_l{length:g}.txt"


def instance(device, index):
    return f"@m.xl{index}.msky130_fd_pr__{device}"


def deck(device):
    junction = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    lines = [f"* {device} gate sweep", f".lib {library()} tt", ".temp 27"]

    # bias the saturated device from its own rail
    if device.startswith("n"):
        lines += ["vg g 0 0", f"vd d 0 {DRAIN}", "vs s 0 0"]
        source, sweep = "vg", "v(g)"
    else:
        lines += [f"vs s 0 {SUPPLY}", "vsg s g 0", f"vd d 0 {SUPPLY - DRAIN}"]
        source, sweep = "vsg", "v(s)-v(g)"

    # one instance a length, all on the same nodes
    for index, length in enumerate(LENGTHS[device]):
        lines.append(
            f"xl{index} d g s s sky130_fd_pr__{device} w={WIDTH:g} l={length:g} "
            f"ad={junction:g} as={junction:g} pd={perimeter:g} ps={perimeter:g}"
        )

    # save the operating points of the model instances
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    saved = [f"{instance(device, index)}[{name}]"
             for index in range(len(LENGTHS[device])) for name in QUANTITIES]
    lines.append("save g s " + " ".join(saved))
    lines.append(f"dc {source} {START:g} {SUPPLY} {STEP}")
    lines.append(f"let vgs = {sweep}")
    for index, length in enumerate(LENGTHS[device]):
        for name in QUANTITIES:
            lines.append(f"let {name} = {instance(device, index)}[{name}]")
        lines.append(f"wrdata {sweep_file(device, length)} vgs " + " ".join(QUANTITIES))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run(devices=tuple(LENGTHS)):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / ".spiceinit").write_text(SPICEINIT)

    # start both sweeps together, one thread each
    jobs = []
    for device in devices:
        path = OUTPUT / f"{device}.sp"
        path.write_text(deck(device))
        for length in LENGTHS[device]:
            sweep_file(device, length).unlink(missing_ok=True)
        log = open(OUTPUT / f"{device}.log", "w")
        print(f"sweeping {device} at {len(LENGTHS[device])} lengths", flush=True)
        jobs.append((device, log, subprocess.Popen(
            ["ngspice", "-b", path.name], cwd=OUTPUT, stdout=log, stderr=subprocess.STDOUT)))

    # wait and check every file came out
    failed = []
    for device, log, process in jobs:
        code = process.wait()
        log.close()
        missing = [length for length in LENGTHS[device] if not sweep_file(device, length).is_file()]
        if code != 0 or missing:
            failed.append(device)
            print(f"{device}: ngspice exit {code}, missing lengths {missing} "
                  f"(see {OUTPUT / (device + '.log')})", flush=True)
        else:
            print(f"{device}: done", flush=True)
    if failed:
        raise RuntimeError(f"sweep failed for {', '.join(failed)}")


if __name__ == "__main__":
    start = time.time()
    try:
        run()
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"sweeps written to {OUTPUT} in {time.time() - start:.1f} s", flush=True)
