#!/usr/bin/env python3
"""Plot of one conversion from the ngspice raw file that scripts/waveform.tcl writes."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_raw(path):
    """Binary ngspice raw file as a dict of arrays."""
    names, points, count = [], 0, 0
    with open(path, "rb") as stream:
        while True:
            line = stream.readline().decode("latin-1")
            if not line:
                raise SystemExit(f"{path}: no binary section")
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                names = [stream.readline().decode("latin-1").split()[1] for _ in range(count)]
            elif line.startswith("Binary:"):
                break
        data = np.fromfile(stream, dtype=np.float64, count=points * count)
    if data.size != points * count:
        raise SystemExit(f"{path}: cut short")
    data = data.reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}


def main(raw, png):
    wave = read_raw(raw)
    time = wave["time"] * 1e9
    shown = (time > 950) & (time < 1850)
    time = time[shown]

    def trace(name):
        return wave[f"v({name})"][shown]

    figure, axes = plt.subplots(4, 1, figsize=(9, 9), sharex=True)
    axes[0].plot(time, trace("xdut.outp"), label="outp")
    axes[0].plot(time, trace("xdut.outn"), label="outn")
    axes[0].set_ylabel("integrator (V)")
    axes[1].plot(time, (trace("xdut.outp") - trace("xdut.outn")) * 1e3, color="k", label="outp - outn")
    axes[1].set_ylabel("residue (mV)")
    axes[2].plot(time, trace("xdut.xcore.gp") * 1e3, label="gp")
    axes[2].plot(time, trace("xdut.xcore.gn") * 1e3, label="gn")
    axes[2].set_ylim(500, 600)
    axes[2].set_ylabel("VG (mV)")
    for offset, name in enumerate(["c_clk", "q", "d_in", "d_x", "d_sh", "d_b2v", "s_xf"]):
        axes[3].plot(time, trace(f"xdut.{name}") + 1.5 * offset, label=name)
    axes[3].set_yticks([])
    axes[3].set_xlabel("time (ns)")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(loc="upper right", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png, dpi=60)


if __name__ == "__main__":
    main(*sys.argv[1:3])
