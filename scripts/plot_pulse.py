#!/usr/bin/env python3
"""Plot the pulse bench's differential output."""
import sys
from pathlib import Path

import numpy as np


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_pulse.py WAVE_FILE PNG")
    wave, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not wave.exists():
        sys.exit(f"plot_pulse: {wave} not found; run the pulse bench first")
    data = np.loadtxt(wave, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        sys.exit(f"plot_pulse: {wave} holds no waveform")
    time_us, vdiff_mv = data[:, 0] * 1e6, data[:, 1]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=80, sharey=True)
    for axis, start, title in ((axes[0], 39.8, "sensitive, 1 uA"), (axes[1], 54.8, "fast, 10 uA")):
        window = (time_us >= start) & (time_us <= start + 1.0)
        axis.plot(time_us[window], vdiff_mv[window])
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (us)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("OUT_P - OUT_N (mV)")
    figure.suptitle("Pulse bench, tt, rgc extracted, reset code", fontsize=9)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    print("plot_pulse: wrote", png)


if __name__ == "__main__":
    main()
