#!/usr/bin/env python3
"""Feedback string sizing run."""
import argparse
import itertools
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ladlux.trim import CODES, RESET_CODE  # noqa: E402

# process corners with the resistor corner that goes with them in the specification
CORNERS = {"tt": ("mos_tt", "res_typ"), "ss": ("mos_ss", "res_wcs"), "ff": ("mos_ff", "res_bcs")}
SUPPLIES = (3.0, 3.3, 3.6)
TEMPS = (-40, 27, 85)
COLD, HOT = TEMPS[0], TEMPS[2]


def deck(corner, vdd, temp):
    """Both strings with their gates at the rails and both ends at the bias block's VCM.

    Y_P carries a 1 kHz test voltage. Each code prints the string's resistance and
    that of its two switches, sensitive string first.
    """
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    mos, res = CORNERS[corner]
    taps = " ".join(f"t{k}" for k in range(CODES)) + " " + " ".join(f"tb{k}" for k in range(CODES))
    gates = "\n".join(f"vt{k} t{k} 0 {{{vdd}*(code=={k})}}\nvtb{k} tb{k} 0 {{{vdd}*(code!={k})}}"
                      for k in range(CODES))
    return f"""Ladlux feedback strings at every code, {corner} {vdd} V {temp} C
.lib {models}/cornerMOShv.lib {mos}
.lib {models}/cornerRES.lib {res}
.lib {models}/cornerCAP.lib cap_typ
.include {ROOT}/netlist/bias.sp
.include {ROOT}/netlist/fb_sens.sp
.include {ROOT}/netlist/fb_fast.sp
.option method=gear reltol=1e-4
.temp {temp}
.param code=0

* bias block for VCM, its current outputs into plain loads
vavdd avdd 0 {vdd}
iref avdd iref 10u
xbias avdd 0 iref ibt ibb ibe vcm vrej vlift nsk pbl nt bias
rbt ibt 0 100k
rbb ibb 0 100k
rbe ibe 0 100k
rlf vlift 0 100k

* switch gates at the rails, as the level shifters drive them
{gates}
vrs rs 0 {vdd}
vrsb rsb 0 0
vrf rf 0 {vdd}
vrfb rfb 0 0

* every string end at VCM
eys ys 0 vcm 0 1
vys ys y_s dc 0 ac 1
eas a_s 0 vcm 0 1
eysn y_sn 0 vcm 0 1
easn a_sn 0 vcm 0 1
xs avdd 0 a_s a_sn y_s y_sn rs rsb {taps} fb_sens
eyf yf 0 vcm 0 1
vyf yf y_f dc 0 ac 1
eaf a_f 0 vcm 0 1
eyfn y_fn 0 vcm 0 1
eafn a_fn 0 vcm 0 1
xf avdd 0 a_f a_fn y_f y_fn rf rfb {taps} fb_fast

.control
set num_threads=1
let k = 0
while k < {CODES}
  alterparam code = $&k
  reset
  ac lin 1 1k 1k
  let zs = -real(1/i(vys))
  let ws = real((v(y_s)-v(xs.yp)+v(xs.tp$&k)-v(a_s))/i(vys))
  let zf = -real(1/i(vyf))
  let wf = real((v(y_f)-v(xf.yp)+v(xf.tp$&k)-v(a_f))/i(vyf))
  echo "code $&k $&zs $&ws $&zf $&wf"
  destroy all
  let k = k + 1
end
.endc
.end
"""


def run(folder, corner, vdd, temp):
    """One corner, supply and temperature: {code: (sensitive, its switches, fast, its switches)}."""
    work = folder / f"{corner}_{vdd}_{temp}"
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", work)
    (work / "strings.sp").write_text(deck(corner, vdd, temp))
    result = subprocess.run(["ngspice", "-b", "strings.sp"], cwd=work, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    text = result.stdout + result.stderr
    (work / "ngspice.log").write_text(text)
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0] == "code":
            rows[int(fields[1])] = tuple(float(field) for field in fields[2:])
    if result.returncode != 0 or len(rows) != CODES:
        sys.exit(f"string_sizing: {work.name} failed, see {work / 'ngspice.log'}")
    print(f"string_sizing: {corner} {vdd} V {temp} C done", flush=True)
    return rows


def coefficient(values, temp):
    """First-order coefficient in ppm/K from 27 C to temp."""
    return 1e6 * (values[temp] / values[27] - 1) / (temp - 27)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/string_sizing")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args()

    # Run every corner, supply and temperature
    cases = list(itertools.product(CORNERS, SUPPLIES, TEMPS))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(cases, pool.map(lambda case: run(args.out, *case), cases)))

    # Print the reset code's figures and the worst step of each string
    print(f"string_sizing: reset code {RESET_CODE}, Ohm at 27 C, coefficients 27 C to {COLD} C / {HOT} C in ppm/K")
    print("corner vdd | sensitive  switches  cold   hot | fast  switches  cold   hot | steps")
    for corner, vdd in itertools.product(CORNERS, SUPPLIES):
        line = f"{corner:6s} {vdd} |"
        for column in (0, 2):
            string = {temp: results[corner, vdd, temp][RESET_CODE][column] for temp in TEMPS}
            switch = {temp: results[corner, vdd, temp][RESET_CODE][column + 1] for temp in TEMPS}
            line += (f" {string[27]:8.1f} {switch[27]:8.1f} {coefficient(switch, COLD):5.0f} "
                     f"{coefficient(switch, HOT):5.0f} |")
        sweep = results[corner, vdd, 27]
        steps = [sweep[code + 1][column] / sweep[code][column] - 1 for column in (0, 2) for code in range(CODES - 1)]
        print(line + f" {100 * min(steps):.3f} to {100 * max(steps):.3f}%")


if __name__ == "__main__":
    main()
