"""Model bench: block runs, parameters, model against transistors, and the eye."""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .bench import solved_deck
from .spice import ROOT, SimulationError, fixture, parse_figures, run_ngspice
from .trim import CODES, RESET_CODE

OSDI = ROOT / "build/model/ladlux.osdi"
RANGES = ("sensitive", "fast")

# photodiode and pads of the front end, as in benches/fixture.inc and ladlux_core
PHOTODIODE_CAP = 2e-12
PHOTODIODE_SERIES = 20.0
PAD_CAP = 150e-15
LOAD_CAP = 0.5e-12

# RGC gain fit band
FIT_BAND = (1e6, 300e6)

# eye: PRBS7 at 25 Mb/s in the fast range under 50 uA of ambient
BIT_RATE = 25e6
EYE_AMBIENT = 50e-6
EYE_SIGNAL = 10e-6
EYE_EDGE = 2e-9
EYE_PERIODS = 3
EYE_SEED = 7
NOISE_STEP = 1e-9


def log(message):
    print(message, file=sys.stderr, flush=True)


# Transistor front end

# Zt of an AC sweep, written to zt.txt, and its dB level under the 300 kHz value plus 3 dB
ZT_LEVEL = """let zt = v(out_p)-v(out_n)
wrdata zt.txt zt
let gd = db(zt)
let ztr = real(zt)
meas ac g_ref find gd at=300k
meas ac zt_ref find ztr at=300k
let gl = gd - g_ref + 3
"""
FIXTURE_PARAMS = f".param code={RESET_CODE} fast=0"


def transistor_deck(header, netlist, fast):
    body = fixture(header, netlist)
    if FIXTURE_PARAMS not in body:
        raise SimulationError(f"the front-end fixture no longer sets {FIXTURE_PARAMS!r}")
    body = body.replace(FIXTURE_PARAMS, f".param code={RESET_CODE} fast={int(fast)}")
    return f"Ladlux front end for the model bench\n{body}" + """
.control
set num_threads=1
noise v(out_p,out_n) ipd dec 20 10k 4meg
setplot noise2
let density = inoise_total/sqrt(4meg-10k)
echo "noise_a = $&density"
save v(out_p) v(out_n)
ac dec 40 300k 2g
""" + ZT_LEVEL + """meas ac f_3db when gl=0 fall=1
echo "bw_hz = $&f_3db"
echo "zt_ohm = $&zt_ref"
.endc
.end
"""


def supply_current(text):
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == "vavdd#branch":
            return -float(fields[1])
    raise SimulationError("the operating point printed no supply current")


def transistor_range(folder, header, netlist, fast):
    """Operating point, then bandwidth and noise of one range at the reset code."""
    folder.mkdir(parents=True, exist_ok=True)
    voltages, operating_point, output = solved_deck(folder, "front_end", transistor_deck(header, netlist, fast))
    figures = parse_figures(output, ["bw_hz", "zt_ohm", "noise_a"])
    figures["idd_a"] = supply_current(operating_point)
    return voltages, figures


# Block runs at the front end's operating point

def operating_point_include(voltages, fast):
    """.param lines for the core's nets, and the trim and range lines as in the front end.

    The lines come from DVDD-level sources through level shifters, as in
    ladlux_core, because the wide switches of the fast string couple the
    signal onto their gates.
    """
    prefix = "xfe.xdut."
    params = {"avdd": voltages["avdd"], "out_p": voltages["out_p"], "out_n": voltages["out_n"]}
    for name, value in voltages.items():
        if name.startswith(prefix) and "." not in name[len(prefix):]:
            params[name[len(prefix):]] = value
    lines = ["* operating point of the front end, from front_end_op.sp"]
    lines += [f".param op_{name}={value:.9e}" for name, value in sorted(params.items())]
    lines.append(f".param code={RESET_CODE} fast={int(fast)} preset=0")
    taps = [f"T{line}" for line in range(CODES)] + [f"TB{line}" for line in range(CODES)]
    controls = " ".join(f"ct{line}" for line in range(CODES))
    lines.append(".subckt shifted_lines AVDD DVDD RS RSB RF RFB " + " ".join(taps))
    lines.append(f"xctl {controls} crs crf cpre cof static_ctrl")
    for line in range(CODES):
        lines.append(f"xls{line} AVDD 0 DVDD ct{line} T{line} TB{line} lvlshift")
        lines.append(f"cw_t{line} T{line} 0 5f")
        lines.append(f"cw_tb{line} TB{line} 0 5f")
    lines.append("xlsrs AVDD 0 DVDD crs RS RSB lvlshift")
    lines.append("xlsrf AVDD 0 DVDD crf RF RFB lvlshift")
    lines.append(".ends shifted_lines")
    return "\n".join(lines) + "\n"


BLOCK_FIGURES = {
    "model_rgc": ["rin_ohm", "rej_gain_s"],
    "model_tia": ["a0", "gbw_hz", "fu_hz", "gf_s", "abuf", "rout_ohm", "gf15_s"],
    "model_erramp": ["gm_err_s", "cint_f"],
    "model_loop": ["loop_zt_ohm"],
    "model_outbuf": ["vout_low", "vout_high"],
}


def block_run(folder, bench, header, netlist, voltages, fast):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "operating_point.inc").write_text(operating_point_include(voltages, fast))
    title, body = (ROOT / f"benches/{bench}.sp").read_text().split("\n", 1)
    deck = f"{title}\n.include {header}\n.include {netlist}\n" + body.replace("$ROOT", str(ROOT))
    return parse_figures(run_ngspice(folder, bench, deck, log), BLOCK_FIGURES[bench])


def read_complex(path):
    """Frequency and complex value from a wrdata file of one complex vector."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] < 3 or len(data) < 10:
        raise SimulationError(f"{path} holds no complex curve")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# RGC current gain

def input_transfer(frequency, rin):
    """Share of the photocurrent that reaches the model's own input resistors.

    The model's inputs are rin to the bias level with the pad capacitance to
    ground, and the bench's photodiode hangs across them through its series
    resistance.
    """
    s = 2j * math.pi * np.asarray(frequency)
    z_input = 2 * rin / (1 + s * rin * PAD_CAP)
    share = (1 / (s * PHOTODIODE_CAP)) / (1 / (s * PHOTODIODE_CAP) + PHOTODIODE_SERIES + z_input)
    return share / (1 + s * rin * PAD_CAP)


def fit_zero_pole_pair(frequency, gain, band=FIT_BAND, iterations=8):
    """Fit h0 (1 + s/wz) / (1 + s/(q wp) + s^2/wp^2) to a measured gain.

    h0 is the gain at the lowest frequency; the three other coefficients are
    found by weighted linear least squares (Sanathanan-Koerner iteration).
    Returns h0, fz, fp and q.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if len(frequency) != len(gain) or len(frequency) < 10 or not np.all(np.isfinite(gain)):
        raise ValueError("the gain curve is missing or not finite")
    h0 = gain[0].real
    if h0 == 0:
        raise ValueError("the gain is zero at the lowest frequency")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 5:
        raise ValueError("too few points inside the fit band")
    s = 2j * math.pi * frequency[inside]
    target = gain[inside] / h0
    weight = np.ones(len(s))
    for _ in range(iterations):
        # target (1 + a1 s + a2 s^2) = 1 + b1 s, linear in a1, a2 and b1
        matrix = np.stack([target * s, target * s * s, -s], axis=1) / weight[:, None]
        rhs = (1 - target) / weight
        stacked = np.concatenate([matrix.real, matrix.imag])
        solution = np.linalg.lstsq(stacked, np.concatenate([rhs.real, rhs.imag]), rcond=None)[0]
        a1, a2, b1 = solution
        weight = np.abs(1 + a1 * s + a2 * s * s)
    if a2 <= 0 or a1 <= 0 or b1 <= 0:
        raise ValueError(f"the fit found no stable pole pair with a zero (a1 {a1:.3g}, a2 {a2:.3g}, b1 {b1:.3g})")
    wp = 1 / math.sqrt(a2)
    return h0, 1 / (2 * math.pi * b1), wp / (2 * math.pi), 1 / (a1 * wp)


# Closed loop

def resample(path, frequency):
    """A wrdata curve interpolated onto frequency."""
    source, value = read_complex(path)
    if frequency[0] < source[0] * 0.999 or frequency[-1] > source[-1] * 1.001:
        raise SimulationError(f"{path} does not span {frequency[0]:g} to {frequency[-1]:g} Hz")
    return np.interp(frequency, source, value.real) + 1j * np.interp(frequency, source, value.imag)


def fit_two_pole(frequency, transimpedance, corner, points=161):
    """Fit z0 / (1 + 2 zeta s / wn + s^2 / wn^2) to a closed loop; z0 is its lowest-frequency value.

    wn and zeta are searched on a grid, three times, for the least squared
    error in dB up to 1.5 times corner, the -3 dB point of the whole chain.
    The bandwidth depends on the gain alone, and a closed loop whose gain
    sags before it falls is no two-pole response, so the error is weighted
    most around corner. Returns z0, fn and zeta.
    """
    frequency, transimpedance = np.asarray(frequency, float), np.asarray(transimpedance, complex)
    if len(frequency) < 10 or len(frequency) != len(transimpedance) or not np.all(np.isfinite(transimpedance)):
        raise ValueError("the closed-loop curve is missing or not finite")
    z0 = transimpedance[0].real
    inside = frequency <= 1.5 * corner
    if inside.sum() < 5:
        raise ValueError("too few points below the fit's upper frequency")
    s = 2j * math.pi * frequency[inside][:, None, None]
    target = np.log(np.abs(transimpedance[inside] / z0))[:, None, None]
    weight = (0.1 + np.exp(-(np.log(frequency[inside] / corner) / 0.3) ** 2))[:, None, None]
    fn_range, zeta_range = (0.1 * corner, 10 * corner), (0.1, 5.0)
    for round_ in range(3):
        fn = np.geomspace(*fn_range, points)[None, :, None]
        zeta = np.geomspace(*zeta_range, points)[None, None, :]
        wn = 2 * math.pi * fn
        error = weight * (np.log(np.abs(1 + 2 * zeta * s / wn + (s / wn) ** 2)) + target) ** 2
        row, column = np.unravel_index(error.sum(axis=0).argmin(), error.shape[1:])
        if round_ == 0 and (row in (0, points - 1) or column in (0, points - 1)):
            raise ValueError("the closed-loop fit ran to the edge of its search")
        row, column = min(max(row, 1), points - 2), min(max(column, 1), points - 2)
        best_fn, best_zeta = fn[0, row, 0], zeta[0, 0, column]
        fn_range = (fn[0, row - 1, 0], fn[0, row + 1, 0])
        zeta_range = (zeta[0, 0, column - 1], zeta[0, 0, column + 1])
    return z0, float(best_fn), float(best_zeta)


def fit_one_pole(frequency, gain):
    """Gain at the lowest frequency and the pole that matches the phase where it reaches 20 degrees."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    phase = -np.angle(gain / gain[0])
    above = np.nonzero(phase >= math.radians(20))[0]
    if len(above) == 0:
        raise ValueError("the follower's phase never reaches 20 degrees")
    index = above[0]
    return gain[0].real, frequency[index] / math.tan(phase[index])


def minus_3db(frequency, transimpedance):
    magnitude = np.abs(transimpedance)
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError("the closed loop never falls by 3 dB")
    return frequency[below[0]]


# Parameters

def model_parameters(transistor, rgc, amplifier, erramp, follower_swing, curves):
    """The model's parameters from the block runs of one corner.

    transistor, amplifier and erramp are keyed by range. curves holds the run
    folders: the rgc run's, and the amplifier and loop runs' of each range.
    """
    voltages = {name: transistor[name][0] for name in RANGES}
    rin = rgc["rin_ohm"]
    frequency, gain = read_complex(curves["rgc"] / "rgc_gain.txt")
    h0, fz, fp, qp = fit_zero_pole_pair(frequency, gain / input_transfer(frequency, rin))
    sensitive = voltages["sensitive"]
    parameters = {
        "rin": rin,
        "vin": 0.5 * (sensitive["in_p"] + sensitive["in_n"]),
        "cpad": PAD_CAP,
        "h0": h0, "fz": fz, "fp": fp, "qp": qp,
        "cint": erramp["sensitive"]["cint_f"],
        "grej": rgc["rej_gain_s"],
        "rout": amplifier["sensitive"]["rout_ohm"],
        "vout_cm": 0.5 * (sensitive["out_p"] + sensitive["out_n"]),
        "vout_high": follower_swing["vout_high"],
        "vout_low": follower_swing["vout_low"],
        "idd": transistor["sensitive"][1]["idd_a"],
        "riref": sensitive["iref"] / 10e-6,
    }
    sweep = np.logspace(3, 9, 241)
    rgc_output = resample(curves["rgc"] / "rgc_output.txt", sweep)
    rgc_gain = resample(curves["rgc"] / "rgc_gain.txt", sweep)
    for name, short in zip(RANGES, ("sens", "fast")):
        block, folder = amplifier[name], curves["amplifier"][name]
        rf = 1 / block["gf_s"]
        # The rgc's own admittance at Y takes its share of the current.
        loop = curves["loop"][name]
        half = resample(loop / "loop_output.txt", sweep) / (
            1 + rgc_output * resample(loop / "loop_input.txt", sweep))

        # fit around the -3 dB point of the whole chain
        follower = resample(folder / "follower.txt", sweep)
        chain = half * rgc_gain * follower
        z0, fn, zeta = fit_two_pole(sweep, half, minus_3db(sweep, chain))
        abuf, fbuf = fit_one_pole(sweep, follower)
        parameters.update({
            f"zt_{short}": -2 * z0,
            f"fn_{short}": fn,
            f"zeta_{short}": zeta,
            f"rf_{short}": rf,
            f"step_{short}": 1 / block["gf15_s"] - rf,
            f"gm_{short}": erramp[name]["gm_err_s"],
            f"noise_{short}": transistor[name][1]["noise_a"],
        })
        if name == "sensitive":
            # the comparator load's share of the follower pole is made by rout at the pins
            parameters["abuf"] = abuf
            parameters["tbuf"] = max(0.0, 1 / (2 * math.pi * fbuf) - 2 * parameters["rout"] * LOAD_CAP)
    return parameters


def model_card(parameters, notes=()):
    lines = ["* model parameters from the block runs of this corner", *notes, ".model ladlux_fit ladlux"]
    lines += [f"+ {name}={value:.9e}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


# Model runs

def model_deck(title, card, vdd, dvdd, fast, source, control):
    return f"""{title}
.control
pre_osdi {OSDI}
.endc
.include {ROOT}/benches/fixture.inc
{card}
vavdd avdd 0 {vdd}
iref avdd iref 10u
vrange range 0 {dvdd if fast else 0}
nfe avdd 0 in_p in_n out_p out_n iref range ladlux_fit code={RESET_CODE}
xpd in_p in_n pd_k pd_a photodiode
{source}
cload out_p out_n 0.5p

.control
set num_threads=1
{control}
.endc
.end
"""


MODEL_AC = """save v(out_p) v(out_n)
ac dec 40 100 2g
""" + ZT_LEVEL + """meas ac f_3db when gl=0 fall=last
meas ac f_low when gl=0 rise=1
echo "bw_hz = $&f_3db"
echo "f_low_hz = $&f_low"
echo "zt_ohm = $&zt_ref"
"""


def model_bandwidth(folder, card, vdd, dvdd, fast):
    deck = model_deck("Ladlux model bandwidth", card, vdd, dvdd, fast, "ipd pd_k pd_a dc 0 ac 1", MODEL_AC)
    return parse_figures(run_ngspice(folder, "model_ac", deck, log), ["bw_hz", "f_low_hz", "zt_ohm"])


def bandwidth_error_pct(model_hz, transistor_hz):
    if not (math.isfinite(model_hz) and math.isfinite(transistor_hz)) or transistor_hz <= 0 or model_hz <= 0:
        raise ValueError("a bandwidth is missing or not positive")
    return 100 * abs(model_hz / transistor_hz - 1)


# Eye

def prbs7(count, state=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1) from a non-zero seed state."""
    if not 0 < state < 128:
        raise ValueError("a PRBS7 state must be 1 to 127")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def eye_source(bits, noise_density, seed):
    """PWL photocurrent around the DC level: the bits as +/- half the signal with real
    edges, plus white noise of the given density sampled every NOISE_STEP."""
    unit = 1 / BIT_RATE
    stop = len(bits) * unit
    times = np.arange(0, stop + NOISE_STEP / 2, NOISE_STEP)
    levels = np.array([EYE_SIGNAL / 2 if bit else -EYE_SIGNAL / 2 for bit in bits])
    # each bit starts after its edge; the first starts from zero
    index = np.minimum((times // unit).astype(int), len(bits) - 1)
    into = times - index * unit
    previous = np.concatenate([[0.0], levels[:-1]])[index]
    ramp = np.clip(into / EYE_EDGE, 0, 1)
    signal = previous + (levels[index] - previous) * ramp
    rng = np.random.default_rng(seed)
    noise = rng.normal(0, noise_density / math.sqrt(2 * NOISE_STEP), len(times))
    noise[0] = 0
    return times, signal + noise


def eye_figures(times, vdiff, bits, unit, skip_bits, steps=80):
    """Height (V) and width (UI) of the eye at its best phase.

    For each phase, the opening is the lowest sample of the ones less the
    highest of the zeros, with the decision delay searched over two bits.
    """
    times, vdiff = np.asarray(times, float), np.asarray(vdiff, float)
    if len(times) < 10 or len(times) != len(vdiff) or not np.all(np.isfinite(vdiff)):
        raise ValueError("the eye record is missing or not finite")
    bits = np.asarray(bits)
    openings = []
    for step in range(2 * steps):
        delay = step * unit / steps
        index = np.arange(skip_bits, len(bits))
        sample = np.interp(index * unit + delay, times, vdiff)
        ones, zeros = sample[bits[index] == 1], sample[bits[index] == 0]
        if len(ones) == 0 or len(zeros) == 0:
            raise ValueError("the eye record holds only one symbol")
        openings.append(ones.min() - zeros.max())
    openings = np.array(openings)
    best = int(openings.argmax())
    height = float(openings[best])
    if height <= 0:
        return height, 0.0
    # width: contiguous phases around the best one where the eye is open
    low = best
    while low > 0 and openings[low - 1] > 0:
        low -= 1
    high = best
    while high < len(openings) - 1 and openings[high + 1] > 0:
        high += 1
    return height, min(1.0, (high - low + 1) / steps)


def eye_run(folder, card, vdd, dvdd, noise_density, periods=EYE_PERIODS):
    """The model's eye in the fast range; returns its figures and its record."""
    bits = prbs7(127 * periods, state=EYE_SEED)
    times, current = eye_source(bits, noise_density, EYE_SEED)
    folder.mkdir(parents=True, exist_ok=True)
    pwl = folder.resolve() / "eye_source.inc"
    pwl.write_text("* seeded PRBS7 and noise photocurrent\nisig pd_k pd_a pwl(\n"
                   + "".join(f"+ {time:.6e} {value:.6e}\n" for time, value in zip(times, current)) + "+ )\n")
    stop = len(bits) / BIT_RATE
    source = f"ipd pd_k pd_a dc {EYE_AMBIENT + EYE_SIGNAL / 2:g}\n.include {pwl}"
    control = (f"save v(out_p) v(out_n)\ntran 0.2n {stop:g} 0 0.2n\n"
               "let vd = v(out_p)-v(out_n)\nlinearize vd\nwrdata eye.txt vd\n")
    deck = model_deck("Ladlux model eye", card, vdd, dvdd, True, source, control)
    run_ngspice(folder, "model_eye", deck, log)
    try:
        data = np.loadtxt(folder / "eye.txt")
    except (OSError, ValueError) as error:
        raise SimulationError(f"eye record: {error}") from error
    if data.ndim != 2 or data.shape[1] < 2:
        raise SimulationError("the eye record holds no waveform")
    try:
        height, width = eye_figures(data[:, 0], data[:, 1], bits, 1 / BIT_RATE, skip_bits=127)
    except ValueError as error:
        raise SimulationError(f"eye: {error}") from error
    figures = {"eye_open": 1 if height > 0 else 0, "eye_height_mv": 1e3 * height, "eye_width_ui": width}
    return figures, (data[:, 0], data[:, 1], bits)


# The bench

def model_bench(folder, header, netlist, vdd, dvdd):
    folder = Path(folder)
    if not OSDI.exists():
        raise SimulationError(f"{OSDI} is missing; run make model")

    # transistors: each range in its own process, side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(transistor_range, folder / f"transistor_{name}", header, netlist,
                                  name == "fast") for name in RANGES}
        transistor = {name: run.result() for name, run in runs.items()}

    # block runs at each range's operating point
    jobs = {("model_rgc", "sensitive"): "model_rgc", ("model_outbuf", "sensitive"): "model_outbuf"}
    for name in RANGES:
        jobs[("model_tia", name)] = "model_tia"
        jobs[("model_loop", name)] = "model_loop"
        jobs[("model_erramp", name)] = "model_erramp"
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {key: pool.submit(block_run, folder / f"{key[0]}_{key[1]}", bench, header, netlist,
                                 transistor[key[1]][0], key[1] == "fast") for key, bench in jobs.items()}
        blocks = {key: run.result() for key, run in runs.items()}
    curves = {"rgc": folder / "model_rgc_sensitive",
              "amplifier": {name: folder / f"model_tia_{name}" for name in RANGES},
              "loop": {name: folder / f"model_loop_{name}" for name in RANGES}}
    try:
        parameters = model_parameters(
            transistor, blocks[("model_rgc", "sensitive")],
            {name: blocks[("model_tia", name)] for name in RANGES},
            {name: blocks[("model_erramp", name)] for name in RANGES},
            blocks[("model_outbuf", "sensitive")], curves)
    except ValueError as error:
        raise SimulationError(f"parameters: {error}") from error
    notes = [f"* amplifier open loop, {name} range: A0 {block['a0']:.0f}, GBW {block['gbw_hz'] / 1e6:.1f} MHz, "
             f"unity gain at {block['fu_hz'] / 1e6:.1f} MHz"
             for name, block in ((name, blocks[("model_tia", name)]) for name in RANGES)]
    card = model_card(parameters, notes)
    (folder / "parameters.inc").write_text(card)
    for name, value in parameters.items():
        log(f"model: {name} = {value:.4g}")

    # model against transistors, and the eye
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = {name: pool.submit(model_bandwidth, folder / f"model_{name}", card, vdd, dvdd, name == "fast")
                for name in RANGES}
        eye = pool.submit(eye_run, folder / "model_eye", card, vdd, dvdd, parameters["noise_fast"])
        model = {name: run.result() for name, run in runs.items()}
        eye_result, _ = eye.result()
    figures = []
    for name in RANGES:
        measured = transistor[name][1]
        error = bandwidth_error_pct(model[name]["bw_hz"], measured["bw_hz"])
        log(f"model: {name} range, bandwidth {model[name]['bw_hz'] / 1e6:.2f} MHz model against "
            f"{measured['bw_hz'] / 1e6:.2f} MHz transistors, Zt {model[name]['zt_ohm']:.0f} against "
            f"{measured['zt_ohm']:.0f} Ohm")
        figures += [(f"bw_{name}_mhz", measured["bw_hz"] / 1e6), (f"model_bw_{name}_mhz", model[name]["bw_hz"] / 1e6),
                    ("bw_error_pct", error), ("f_low_khz", model[name]["f_low_hz"] / 1e3)]
    figures += list(eye_result.items())
    return figures


def main():
    try:
        environment = {key: os.environ[key] for key in
                       ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DVDD")}
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set; run this bench through signoff")
    try:
        figures = model_bench(Path(environment["SIGNOFF_DIR"]) / "model", environment["SIGNOFF_HEADER"],
                              environment["SIGNOFF_NETLIST"], float(environment["SIGNOFF_VDD"]),
                              float(environment["SIGNOFF_DVDD"]))
    except SimulationError as error:
        sys.exit(f"bench model: {error}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
