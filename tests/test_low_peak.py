"""The ambient deck's low-frequency peak, read by its own lines from a known high-pass."""
import math
import re
import subprocess
from pathlib import Path

import pytest

from ladlux.bench import DECK_FIGURES, range_halves
from ladlux.spice import figure_lines

ROOT = Path(__file__).resolve().parent.parent
AMBIENT = (ROOT / "benches/ambient.sp").read_text()

# Series C into R parallel with L: a second-order high-pass at 10 kHz with a Q of 1.5
CORNER_HZ = 10e3
QUALITY = 1.5
CAPACITANCE = 1e-9
INDUCTANCE = 1 / ((2 * math.pi * CORNER_HZ) ** 2 * CAPACITANCE)
RESISTANCE = QUALITY * math.sqrt(INDUCTANCE / CAPACITANCE)


def peak_lines(deck):
    """The ambient deck's first sweep and the lines that read its peak."""
    lines = deck.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("ac dec"))
    end = next(index for index, line in enumerate(lines) if 'echo "peak_low_db' in line)
    return lines[start:end + 1]


def test_every_case_prints_the_low_peak():
    assert "peak_low_db" in DECK_FIGURES["ambient"]
    for half, _ in range_halves(AMBIENT):
        assert len(re.findall(r'^echo "peak_low_db = ', half, re.M)) == 2


def test_the_peak_of_a_known_high_pass(tmp_path):
    deck = "\n".join([
        "* known high-pass",
        "vin in 0 dc 0 ac 1",
        f"cs in out_p {CAPACITANCE}",
        f"lp out_p 0 {INDUCTANCE}",
        f"rp out_p 0 {RESISTANCE}",
        "vref out_n 0 0",
        ".control",
        "set num_threads=1",
        *peak_lines(AMBIENT),
        ".endc",
        ".end",
    ])
    (tmp_path / "peak.sp").write_text(deck + "\n")
    print("low peak: running ngspice in", tmp_path)
    result = subprocess.run(["ngspice", "-b", "peak.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    measured = dict(figure_lines(result.stdout, ["peak_low_db"]))["peak_low_db"]
    expected = 20 * math.log10(QUALITY / math.sqrt(1 - 1 / (4 * QUALITY ** 2)))
    print(f"low peak: {measured:.3f} dB against {expected:.3f} dB")
    # 20 points a decade land within 0.05 dB of the top of a peak this sharp
    assert measured == pytest.approx(expected, abs=0.05)
