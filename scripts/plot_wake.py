#!/usr/bin/env python3
# ==============================================================================
# plot_wake.py                Wake-up waveform plot for the datasheet
# ==============================================================================
"""Plot VDD, VMCU, PGOOD and RST_N from an ngspice wrdata file of the wake deck."""

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata output: time and value pairs of v(vdd) v(vmcu) v(pgood) v(rst_n)")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--title", default="Wake-up from -10 dBm onset, tt, 27 C")
    args = parser.parse_args()

    table = np.loadtxt(args.data)
    if table.ndim != 2 or table.shape[1] != 8:
        sys.exit(f"plot_wake: {args.data} does not hold four wrdata vectors")
    time_us = table[:, 0] * 1e6
    names = ["VDD", "VMCU", "PGOOD", "RST_N"]

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for column, name in enumerate(names):
        axes.plot(time_us, table[:, 2 * column + 1], label=name, linewidth=1.2)
    axes.set_xlabel("time after RF onset (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_xlim(0, time_us[-1])
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.image)


if __name__ == "__main__":
    main()
