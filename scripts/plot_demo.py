#!/usr/bin/env python3
"""HIPRIM demonstration plot."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(record, picture):
    print(f"plotting {record} to {picture}", flush=True)
    with open(record) as handle:
        names = handle.readline().split()
    data = np.loadtxt(record, skiprows=1)
    shown = data[:, 0] >= 15e-6
    column = {name: data[shown, index] for index, name in enumerate(names)}
    time_us = column["time"] * 1e6
    ripple_mv = (column["v(vmon)"] - column["v(vmon)"][time_us < 20].mean()) * 1e3

    # Draw the rail, the comparator inputs and FLAG on one time axis
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 5), dpi=100)
    axes[0].plot(time_us, ripple_mv, linewidth=0.6)
    axes[0].set_ylabel("VMON ripple (mV)")
    axes[1].plot(time_us, column["v(xdut.ins)"] * 1e3, label="INS, signal string top")
    axes[1].plot(time_us, column["v(xdut.inr)"] * 1e3, label="INR, replica tap")
    axes[1].set_ylabel("comparator (mV)")
    axes[1].legend(fontsize=7, loc="lower left")
    axes[2].plot(time_us, column["v(flag)"], label="FLAG")
    axes[2].plot(time_us, column["v(xdut.hold)"], linestyle="--", label="HOLD")
    axes[2].set_ylabel("logic (V)")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(fontsize=7, loc="center left")
    axes[0].set_xlim(time_us[0], time_us[-1])
    axes[0].set_title("40 mV pp at the 2 MHz centre, tt, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"wrote {picture}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
