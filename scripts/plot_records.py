#!/usr/bin/env python3
"""Plots of the model records that `make model-records` writes: spectrum, DNL and INL, SNDR against alpha."""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def table(path, columns):
    """Numeric columns of a records file, comment lines skipped."""
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[1] != columns or data.shape[0] == 0:
        raise SystemExit(f"{path}: expected {columns} columns of numbers")
    return data


def main(folder, out):
    folder, out = pathlib.Path(folder), pathlib.Path(out)

    spectrum = table(folder / "spectrum.txt", 3)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(spectrum[1:, 1], spectrum[1:, 2], linewidth=0.6)
    axis.set_xlabel("frequency / sample rate")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=100)

    linearity = table(folder / "linearity.txt", 4)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(linearity[:, 0], linearity[:, 1], linewidth=0.5)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(linearity[:, 0], linearity[:, 2], linewidth=0.5)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_linearity.png", dpi=100)

    sweep = table(folder / "alpha_sweep.txt", 3)
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot(sweep[:, 0], sweep[:, 1], "o-", label="cancellation sequence")
    axis.plot(sweep[:, 0], sweep[:, 2], "s-", label="capacitor-swap reference")
    axis.set_xlabel("alpha = (C2 - C1) / (C2 + C1) (%)")
    axis.set_ylabel("SNDR (dB)")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "model_alpha.png", dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_records.py RECORDS_FOLDER PNG_FOLDER")
    main(sys.argv[1], sys.argv[2])
