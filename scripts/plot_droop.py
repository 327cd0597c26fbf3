#!/usr/bin/env python3
"""Plot VCORE and rst_n from the droop bench's waveform file."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(wave_path, png_path):
    # wrdata with a single scale: time, v(vcore), v(rst_n)
    data = np.loadtxt(wave_path)
    if data.ndim != 2 or data.shape[1] != 3:
        sys.exit(f"{wave_path}: expected three columns, found shape {data.shape}")
    time_us = data[:, 0] * 1e6

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    axes[0].plot(time_us, data[:, 1], color="tab:blue")
    axes[0].axhline(1.62, color="grey", linestyle="--", linewidth=0.8)
    axes[0].set_ylabel("VCORE (V)")
    axes[1].plot(time_us, data[:, 2], color="tab:red")
    axes[1].set_ylabel("rst_n (V)")
    axes[1].set_xlabel("time (us)")
    figure.tight_layout()

    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path)
    print(f"wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_droop.py WAVE_FILE PNG_FILE")
    main(sys.argv[1], sys.argv[2])
