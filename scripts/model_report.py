#!/usr/bin/env python3
"""Eye of the Ladlux model over a long PRBS7 record."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ladlux.model import BIT_RATE, EYE_AMBIENT, EYE_SIGNAL, eye_run  # noqa: E402
from ladlux.spice import SimulationError  # noqa: E402

PERIODS = 20
VDD, DVDD = 3.3, 1.2


def noise_density(card):
    for line in card.splitlines():
        if line.startswith("+ noise_fast="):
            return float(line.split("=", 1)[1])
    raise SimulationError("the parameters hold no noise_fast")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: model_report.py MODEL_RUN_FOLDER PNG")
    run, png = Path(sys.argv[1]), Path(sys.argv[2])
    parameters = run / "parameters.inc"
    if not parameters.exists():
        sys.exit(f"model_report: {parameters} not found; run the model bench first")
    card = parameters.read_text()

    # run the model over the long record
    print(f"model_report: {PERIODS} periods of PRBS7 at {BIT_RATE / 1e6:g} Mb/s, parameters from {parameters}")
    try:
        figures, (times, vdiff, bits) = eye_run(run / "report", card, VDD, DVDD, noise_density(card), PERIODS)
    except SimulationError as error:
        sys.exit(f"model_report: {error}")
    for name, value in figures.items():
        print(f"model_report: {name} = {value:.4g}")

    # fold two bits a trace, skipping the first period
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    unit = 1 / BIT_RATE
    start = 127 * unit
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=80)
    for bit in range(127, len(bits) - 2):
        window = (times >= bit * unit) & (times <= (bit + 2) * unit)
        axis.plot(1e9 * (times[window] - bit * unit), 1e3 * vdiff[window], color="C0", alpha=0.08, lw=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("OUT_P - OUT_N (mV)")
    axis.set_title(f"Model eye, model bench at tt: fast range, {EYE_AMBIENT * 1e6:.0f} uA ambient, "
                   f"{EYE_SIGNAL * 1e6:.0f} uA PRBS7 at {BIT_RATE / 1e6:.0f} Mb/s", fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    print("model_report: wrote", png, "from", start * 1e6, "us on")


if __name__ == "__main__":
    main()
