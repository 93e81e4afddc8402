#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUNS = Path("build/signoff/topqcal/spec")
CORNERS = ["tt", "slow_cold", "fast_hot"]


def load(path, columns):
    if not path.is_file():
        sys.exit(f"missing waveform file {path}; run make test first")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        sys.exit(f"{path} has {data.shape} values, expected {2 * columns} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def channel_plot():
    time, (csa_out, out, vref, done) = load(RUNS / "channel/tt/channel_waves.dat", 4)
    time = time * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    axes[0].plot(time, csa_out, label="csa_out")
    axes[0].plot(time, out, label="out")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper left", fontsize=8)
    window = (time > 300) & (time < 500)
    axes[1].plot(time[window], 1e3 * (out[window] - vref[window]), label="out - vref")
    axes[1].plot(time[window], 10 * done[window], label="done (scaled)")
    axes[1].set_ylabel("mV")
    axes[1].set_xlabel("time (us)")
    axes[1].set_ylim(-80, 80)
    axes[1].legend(loc="upper left", fontsize=8)
    figure.suptitle("Channel at tt: supply ramp, trim search, 150,000 e- pulse (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/channel_tt.png", dpi=80)


def pulse_plot():
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        time, (out,) = load(RUNS / f"pulse/{corner}/pulse_waves.dat", 1)
        axis.plot(1e6 * time - 10, 1e3 * (out - out[0]), label=corner)
    axis.set_xlim(-1, 25)
    axis.set_xlabel("time after the charge (us)")
    axis.set_ylabel("out above baseline (mV)")
    axis.legend(fontsize=8)
    axis.set_title("Shaped pulse, 150,000 e-, three corners (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/pulse_corners.png", dpi=80)


if __name__ == "__main__":
    channel_plot()
    pulse_plot()
