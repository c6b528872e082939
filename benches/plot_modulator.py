"""Integrator outputs of a modulator run"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import spicedata


def main(source, target):
    print(f"reading {source}")
    table = spicedata.read_table(source)
    time = [instant * 1e6 for instant in spicedata.column(table, "time")]
    first = [p - n for p, n in zip(spicedata.column(table, "v(xdut.x1p)"), spicedata.column(table, "v(xdut.x1n)"))]
    second = [p - n for p, n in zip(spicedata.column(table, "v(xdut.x2p)"), spicedata.column(table, "v(xdut.x2n)"))]
    bits = spicedata.column(table, "v(bs)")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[3, 1])
    top.plot(time, first, linewidth=0.6, label="x1 (first integrator)")
    top.plot(time, second, linewidth=0.6, label="x2 (second integrator)")
    top.set_ylabel("differential output (V)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(time, bits, linewidth=0.5, color="black")
    bottom.set_ylabel("bs (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_modulator.py MODULATOR_TXT PNG")
    main(sys.argv[1], sys.argv[2])
