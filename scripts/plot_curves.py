#!/usr/bin/env python3
"""Plot the datasheet curves (written by `make curves`)."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FormatStrFormatter

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ladlux.trim import RESET_CODE  # noqa: E402

NOMINAL = {"sensitive": 100e3, "fast": 10e3}
RANGES = ("sensitive", "fast")
NOISE_TEMPS = ("27.0", "85.0")
TRIM_CODES = 32
MIN_POINTS = 20


class CurveError(Exception):
    """A data file is missing or holds no curve."""


def load(path, columns, rows):
    """The table in path, with at least columns columns and rows rows, every value finite."""
    if not path.exists():
        raise CurveError(f"{path} not found; run make curves")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise CurveError(f"{path} cannot be read: {error}") from error
    if data.shape[1] < columns or data.shape[0] < rows:
        raise CurveError(f"{path} holds no curve ({data.shape[0]} rows, {data.shape[1]} columns)")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path} holds a value that is not finite")
    return data


def run_folder(runs, bench, corner="tt"):
    return runs / bench / "spec" / bench / corner


def figure():
    return plt.subplots(figsize=(8, 4), dpi=80)


def finish(fig, axis, title, png):
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
    print("plot_curves: wrote", png)


def plot_response(runs, png):
    folder = run_folder(runs, "curve_response")
    fig, axis = figure()

    # Plot both ranges
    for name in RANGES:
        data = load(folder / f"response_{name}.txt", 2, MIN_POINTS)
        axis.semilogx(data[:, 0], data[:, 1], label=f"{name} range")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zt| (dB Ohm)")
    axis.set_ylim(bottom=40)
    finish(fig, axis, f"curve_response bench, tt, rgc extracted, reset code {RESET_CODE}, 2 pF photodiode", png)


def plot_noise(runs, png):
    fig, axis = figure()

    # Plot both ranges at each temperature
    for temp, color in zip(NOISE_TEMPS, ("C0", "C3")):
        folder = run_folder(runs, "curve_noise", f"tt_temp_{temp}")
        for name, style in zip(RANGES, ("-", "--")):
            data = load(folder / f"noise_{name}.txt", 2, MIN_POINTS)
            axis.loglog(data[:, 0], data[:, 1], style, color=color, label=f"{name} range, {float(temp):g} C")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axis.tick_params(axis="y", which="minor", labelsize=7)
    finish(fig, axis, f"curve_noise bench, tt at 27 and 85 C, rgc extracted, reset code {RESET_CODE}", png)


def plot_trim(runs, png):
    # Check that every code is there
    data = load(run_folder(runs, "curve_trim") / "trim_law.txt", 3, TRIM_CODES)
    if data.shape[0] != TRIM_CODES or not np.array_equal(data[:, 0], np.arange(TRIM_CODES)):
        raise CurveError(f"trim_law.txt does not hold codes 0 to {TRIM_CODES - 1}")

    # Plot each range against its own nominal
    fig, axis = figure()
    for column, name, marker in ((1, "sensitive", "o"), (2, "fast", "x")):
        relative = 100 * (data[:, column] / NOMINAL[name] - 1)
        axis.plot(data[:, 0], relative, marker=marker, markersize=4,
                  label=f"{name} range, nominal {NOMINAL[name] / 1e3:g} kOhm")
    axis.axhline(0, color="gray", linewidth=0.8)
    axis.axvline(RESET_CODE, color="gray", linewidth=0.8, linestyle=":")
    axis.set_xlabel(f"trim code (reset code {RESET_CODE} dotted)")
    axis.set_ylabel("Zt at 300 kHz over nominal (%)")
    finish(fig, axis, "curve_trim bench, tt, rgc extracted, codes 0 to 31", png)


def plot_supply(runs, png):
    folder = run_folder(runs, "curve_supply")
    fig, axis = figure()

    # Plot both ranges
    for name in RANGES:
        data = load(folder / f"supply_{name}.txt", 2, MIN_POINTS)
        axis.semilogx(data[:, 0], data[:, 1], label=f"{name} range")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("AVDD to OUT_P - OUT_N rejection (dB)")
    finish(fig, axis, f"curve_supply bench, tt without mismatch, rgc extracted, reset code {RESET_CODE}", png)


PLOTS = (("response.png", plot_response), ("noise_density.png", plot_noise),
         ("trim_law.png", plot_trim), ("supply_rejection.png", plot_supply))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_curves.py RUNS_FOLDER PNG_FOLDER")
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])

    # Plot every curve, and fail at the end if any is missing
    out.mkdir(parents=True, exist_ok=True)
    failures = 0
    for png, plot in PLOTS:
        print("plot_curves: plotting", png)
        try:
            plot(runs, out / png)
        except CurveError as error:
            print("plot_curves:", error, file=sys.stderr)
            failures += 1
    if failures:
        sys.exit(f"plot_curves: {failures} of {len(PLOTS)} curves not plotted")


if __name__ == "__main__":
    main()
