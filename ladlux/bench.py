"""Command benches for sign-off: trim, bandwidth and start-up."""
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .spice import (ROOT, Session, SimulationError, figure_lines, fixture, node_voltages, parse_figures,
                    run_deck, run_ngspice)
from .trim import CODES, NOMINAL_SENSITIVE, RESET_CODE, TrimError, trim

NOMINAL_FAST = 10e3
TEST_FREQUENCY = 300e3
TRIM_VDD = 3.3
TRIM_TEMP = 27
DRIFT_TEMPS = (-40, 85)


def log(message):
    print(message, file=sys.stderr, flush=True)


GMIN_STEPPING = "gmin stepping"


class FrontEnd:
    """The front end, set as a tester would set it, in one or more ngspice sessions.

    Every session gets every setting; an analysis runs in one of them. When
    an analysis there falls back to gmin stepping, the next runs in the next.
    """

    def __init__(self, sessions, dvdd):
        self.sessions = list(sessions)
        self.active = 0
        self.dvdd = dvdd

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        for session in self.sessions:
            session.close()

    def command(self, commands):
        for session in self.sessions:
            session.command(commands)

    def analyse(self, commands, names):
        text = self.sessions[self.active].exchange(commands)
        if GMIN_STEPPING in text and len(self.sessions) > 1:
            self.active = (self.active + 1) % len(self.sessions)
        return parse_figures(text, names)

    def set_conditions(self, vdd, temp):
        self.command(f"alter vavdd dc={vdd}\noption temp={temp}")

    def set_range(self, fast):
        self.command(f"alter v.xfe.xctl.vcrs dc={0 if fast else self.dvdd}\n"
                     f"alter v.xfe.xctl.vcrf dc={self.dvdd if fast else 0}\n"
                     f"alter v.xfe.xctl.vcof dc={self.dvdd if fast else 0}")

    def set_code(self, code):
        self.command("\n".join(f"alter v.xfe.xctl.vct{line} dc={self.dvdd if line == code else 0}"
                                for line in range(CODES)))

    def transimpedance(self):
        figures = self.analyse(f"ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}\n"
                               "let zt = mag(v(out_p)-v(out_n))\n"
                               'echo "zt = $&zt"\n'
                               "destroy all", ["zt"])
        return figures["zt"]

    def bandwidth_mhz(self):
        """The -3 dB bandwidth in MHz and the peaking in dB, both against the test frequency.

        The sweep starts at the test frequency, so its first point is the
        reference, and the peak can never read below zero by interpolation.
        """
        figures = self.analyse(f"ac dec 40 {TEST_FREQUENCY:g} 2g\n"
                               "let gd = db(v(out_p)-v(out_n))\n"
                               "let g_ref = gd[0]\n"
                               "let gl = gd - g_ref + 3\n"
                               "meas ac f_3db when gl=0 fall=1\n"
                               "let bw = f_3db/1e6\n"
                               "let peak = vecmax(gd) - g_ref\n"
                               'echo "bw = $&bw"\n'
                               'echo "peak = $&peak"\n'
                               "destroy all", ["bw", "peak"])
        return figures["bw"], figures["peak"]


# Nets that the trim code moves: the static tap lines, the shifted tap lines and
# the inner nets of their 32 level shifters.
CODE_NODE = re.compile(r"^xfe\.(ct\d+|xdut\.tb?\d+|xdut\.xls\d+\..*)$")
# Inner nets of the two feedback strings
STRING_NODE = re.compile(r"^xfe\.xdut\.xfb[sf]\.")


def nodeset_lines(voltages, taps):
    """.nodeset lines for the circuit nodes, with or without the tap nets.

    Device-internal nodes, the sources' own terminals and the strings' inner
    nets are left out. The strings are linear between their ends, and with
    their 520 inner nets in the nodeset each analysis took 2.7 times as long
    in the same number of iterations (trim session, slow_cold, 3.6 V, fast
    range: 15 s against 5.6 s).
    """
    return [f".nodeset v({name})={value:.9e}" for name, value in sorted(voltages.items())
            if "#" not in name and not name.endswith("_src") and not STRING_NODE.match(name)
            and (taps or not CODE_NODE.match(name))]


def open_front_end(folder, body, dvdd, vdd, temp, fast=False):
    """The front end at vdd, temp and range, whose analyses start from a solved operating point.

    A first session solves the operating point once, by gmin stepping, and its
    node voltages become the nodeset of two working sessions: one with the
    tap nets at the code they were solved at, one without them. Newton
    iteration from one of the two converges at other codes and temperatures in
    tens of steps: at fast_hot only with the tap nets, at slow_cold only
    without them. A range change moves too many nodes, so each range has its
    own sessions. The nodeset only starts the iteration: each analysis still
    solves its own operating point to the full tolerance.
    """
    folder = Path(folder)
    with FrontEnd([Session(folder / "nodeset", "Ladlux operating point", body, log=log)],
                  dvdd) as first:
        first.set_conditions(vdd, temp)
        first.set_range(fast)
        voltages = first.sessions[0].node_voltages()
    sessions = []
    for name, taps in (("taps", True), ("analog", False)):
        nodeset = folder / "nodeset" / f"nodeset_{name}.inc"
        nodeset.write_text("* nodeset from the operating point of session.sp\n"
                           + "\n".join(nodeset_lines(voltages, taps)) + "\n")
        sessions.append(Session(folder / f"work_{name}", "Ladlux front end",
                                f"{body}\n.include {nodeset}", log=log))
    front_end = FrontEnd(sessions, dvdd)
    # The configuration's noopiter sends every operating point straight to gmin
    # stepping; with a nodeset, Newton iteration from it comes first.
    front_end.command("option noopiter=0")
    front_end.set_conditions(vdd, temp)
    front_end.set_range(fast)
    return front_end


def production_trim(front_end):
    """The production procedure at 27 C and 3.3 V, with ngspice as the tester."""
    front_end.set_conditions(TRIM_VDD, TRIM_TEMP)
    front_end.set_range(False)

    def measure(code):
        front_end.set_code(code)
        return front_end.transimpedance()
    return trim(measure, NOMINAL_SENSITIVE, RESET_CODE, log=log).code


def sweep_range(folder, body, dvdd, vdd, fast, kept):
    """Every code of one range at the corner's supply, and the kept code's
    relative change from 27 C to -40 C and to 85 C at that supply."""
    name = "fast" if fast else "sensitive"
    sweep = []
    with open_front_end(folder / name, body, dvdd, vdd, TRIM_TEMP, fast) as front_end:
        for code in range(CODES):
            front_end.set_code(code)
            sweep.append(front_end.transimpedance())
            log(f"trim: {name} code {code} reads {sweep[-1]:.6g} Ohm at {vdd} V")
        log(f"trim: {name} range swept at {vdd} V")
        front_end.set_code(kept)
        drift = []
        for temp in DRIFT_TEMPS:
            front_end.set_conditions(vdd, temp)
            drift.append(front_end.transimpedance() / sweep[kept] - 1)
            log(f"trim: {name} code {kept} moves {100 * drift[-1]:+.3f}% at {temp} C")
    return sweep, tuple(drift)


def trim_bench(folder, body, dvdd, vdd):
    with open_front_end(folder / "production", body, dvdd, TRIM_VDD, TRIM_TEMP) as front_end:
        kept = production_trim(front_end)

    # The two ranges have their own sessions, so they are swept side by side.
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(sweep_range, folder, body, dvdd, vdd, fast, kept) for fast in (False, True)]
        (sensitive, drift_sensitive), (fast, drift_fast) = [run.result() for run in runs]
    return trim_figures(sensitive, fast, kept, drift_sensitive, drift_fast)


def trim_figures(sensitive, fast, kept, drift_sensitive, drift_fast):
    """Figures of a code sweep, in percent.

    sensitive and fast hold the transimpedance of every code at 27 C.
    drift_sensitive and drift_fast hold the kept code's relative change from
    27 C to -40 C and to 85 C in each range. The step is the largest relative
    change between adjacent codes, |Z(c+1)/Z(c) - 1| over both ranges, so a
    geometric law reads the same step at every corner, however far from
    nominal the part trims. Figures given for both ranges are pairs, the
    sensitive range first.
    """
    if len(sensitive) != CODES or len(fast) != CODES:
        raise ValueError(f"a sweep needs {CODES} codes in each range")
    if isinstance(kept, bool) or not isinstance(kept, int) or not 0 <= kept < CODES:
        raise ValueError(f"kept code {kept} is out of range")
    drifts = (drift_sensitive, drift_fast)
    if not all(isinstance(drift, (tuple, list)) and len(drift) == len(DRIFT_TEMPS) for drift in drifts):
        raise ValueError("each range needs its drift at -40 C and at 85 C")
    values = list(sensitive) + list(fast) + list(drift_sensitive) + list(drift_fast)
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise ValueError("a sweep value is missing or not finite")
    if min(values[:2 * CODES]) <= 0:
        raise ValueError("a transimpedance is not positive")
    curves = ((sensitive, NOMINAL_SENSITIVE), (fast, NOMINAL_FAST))
    steps = [abs(curve[code + 1] / curve[code] - 1) for curve, _ in curves for code in range(CODES - 1)]

    # how far nominal lies inside the span of the codes, at its closer end
    span = min(min(curve[-1] / nominal - 1, 1 - curve[0] / nominal) for curve, nominal in curves)
    ratio = (fast[kept] / NOMINAL_FAST) / (sensitive[kept] / NOMINAL_SENSITIVE) - 1
    return {
        "error_sensitive_pct": 100 * abs(sensitive[kept] / NOMINAL_SENSITIVE - 1),
        "error_fast_pct": 100 * abs(fast[kept] / NOMINAL_FAST - 1),
        "step_max_pct": 100 * max(steps),
        "untrimmed_sensitive_pct": 100 * (sensitive[RESET_CODE] / NOMINAL_SENSITIVE - 1),
        "untrimmed_fast_pct": 100 * (fast[RESET_CODE] / NOMINAL_FAST - 1),
        "drift_cold_pct": 100 * drift_sensitive[0],
        "drift_hot_pct": 100 * drift_sensitive[1],
        "gain_drift_cold_pct": (100 * drift_sensitive[0], 100 * drift_fast[0]),
        "gain_drift_hot_pct": (100 * drift_sensitive[1], 100 * drift_fast[1]),
        "span_margin_pct": 100 * span,
        "range_ratio_pct": 100 * abs(ratio),
    }


def ac_bench(folder, body, dvdd, vdd, temp):
    """Both ranges at the kept code, each range from the nodeset of its own operating point.

    From the sensitive range's nodeset, which leaves the strings' inner nets
    out, the fast range's operating point at slow_cold and -40 C converged to
    one that read 41.0 MHz with 1.68 dB of peaking, against 65.7 MHz and no
    peaking from gmin stepping alone.
    """
    figures = {}
    with open_front_end(folder / "sensitive", body, dvdd, TRIM_VDD, TRIM_TEMP) as front_end:
        kept = production_trim(front_end)
        front_end.set_conditions(vdd, temp)
        front_end.set_code(kept)
        figures["bw_sensitive_mhz"], figures["peak_sensitive_db"] = front_end.bandwidth_mhz()
    with open_front_end(folder / "fast", body, dvdd, vdd, temp, fast=True) as front_end:
        front_end.set_code(kept)
        figures["bw_fast_mhz"], figures["peak_fast_db"] = front_end.bandwidth_mhz()
    return figures


STARTUP_CASES = ((0, "0"), (0, "50u"), (1, "0"), (1, "50u"))
COSIM_PATH = "$ROOT/build/rtl/ladlux_ctrl_cosim.vvp"


def startup_workers(cases):
    """How many power-ups run at once: all of them, or LADLUX_STARTUP_WORKERS where a shared machine needs fewer."""
    text = os.environ.get("LADLUX_STARTUP_WORKERS", "").strip()
    if not text:
        return cases
    if not text.isdigit() or int(text) < 1:
        raise SimulationError(f"LADLUX_STARTUP_WORKERS must be a positive whole number, not {text!r}")
    return min(int(text), cases)


def startup_bench(folder, header, netlist):
    """Power up once for each range and ambient level, each in its own ngspice run.

    d_cosim does not survive an ngspice reset, so every case needs a fresh
    process. The compiled logic is linked into the run folder under a
    lowercase name, because ngspice lowercases the model line.
    """
    folder.mkdir(parents=True, exist_ok=True)
    compiled = ROOT / "build/rtl/ladlux_ctrl_cosim.vvp"
    if not compiled.exists():
        raise SimulationError(f"{compiled} is missing; run make rtl")
    link = folder / "ctrl.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(compiled)
    template = (ROOT / "benches/startup.sp").read_text()
    logic = (ROOT / "benches/ctrl_cosim.inc").read_text()
    if COSIM_PATH not in logic:
        raise SimulationError("benches/ctrl_cosim.inc no longer names " + COSIM_PATH)
    logic = logic.replace(COSIM_PATH, "ctrl.vvp")
    title, body = template.split("\n", 1)
    decks = []
    for fast, ambient in STARTUP_CASES:
        text = body.replace(".param fast=0 iamb=0", f".param fast={fast} iamb={ambient}")
        text = text.replace(".include $ROOT/benches/ctrl_cosim.inc", "CTRL_INCLUDE")
        text = text.replace("$ROOT", str(ROOT)).replace("CTRL_INCLUDE", logic)
        name = f"startup_{'fast' if fast else 'sensitive'}_{ambient}"
        decks.append((name, f"{title}\n.include {header}\n.include {netlist}\n{text}"))

    # The four power-ups are independent, so they run side by side, one thread each.
    with ThreadPoolExecutor(max_workers=startup_workers(len(decks))) as pool:
        runs = [pool.submit(run_deck, folder, name, deck, ["settle_us", "final_offset_mv"], log)
                for name, deck in decks]
        figures = [run.result() for run in runs]
    for (name, _), case in zip(decks, figures):
        log(f"startup: {name} settles in {case['settle_us']:.1f} us")
    return figures


# Figures that each deck run through solved_run must print
DECK_FIGURES = {
    "stability": ("tia_pm_deg", "rejection_pm_deg", "cm_pm_deg", "rgc_pm_deg"),
    "ambient": ("offset_mv", "f_low_khz", "gain_loss_db", "peak_low_db"),
    "offset": ("offset_mv",),
    "psrr": ("psrr_db", "psrr_100k_db"),
}


def control_block(deck):
    start, end = deck.find(".control"), deck.find(".endc")
    if start < 0 or end < start:
        raise SimulationError("the deck has no .control block")
    return start, end + len(".endc")


# The line of a plain deck where its fast-range half begins
FAST_HALF = "* fast range"
SETUP_LINE = re.compile(r"^(set num_threads|save |let dv )")


def range_halves(deck):
    """The deck's two ranges as (deck, range change) pairs, or the deck alone.

    The fast half begins at the first line that begins with FAST_HALF. It is
    a process of its own, so its plots are numbered from ac1 again. It keeps
    the control block's setup lines (SETUP_LINE) and the lines from its
    marker on. Its range change is the run of alter lines that follows the
    marker, which its own operating point must see too.
    """
    start, end = control_block(deck)
    circuit, tail = deck[:start], deck[end:]
    lines = deck[start + len(".control"):end - len(".endc")].strip("\n").split("\n")
    marks = [index for index, line in enumerate(lines) if line.startswith(FAST_HALF)]
    if not marks:
        return [(deck, [])]
    split = marks[0]
    setup = [line for line in lines[:split] if SETUP_LINE.match(line)]
    change = []
    for line in lines[split + 1:]:
        if not line.startswith("alter "):
            break
        change.append(line)
    if not change:
        raise SimulationError("the fast half of the deck changes no control line")
    sensitive = circuit + ".control\n" + "\n".join(lines[:split]) + "\n.endc" + tail
    fast = circuit + ".control\n" + "\n".join(setup + lines[split:]) + "\n.endc" + tail
    return [(sensitive, []), (fast, ["let dv = @vdvdd[dc]"] + change)]


def operating_point_deck(deck, change=()):
    """The deck's circuit with its control block replaced by one operating point after change."""
    start, end = control_block(deck)
    steps = "".join(line + "\n" for line in change)
    return (deck[:start] + ".control\nset num_threads=1\n" + steps + "save all\nop\nset width=256\nprint all\n.endc"
            + deck[end:])


def nodeset_deck(deck, nodeset):
    """The deck with a nodeset, whose operating points try Newton iteration first.

    The configuration's noopiter sends every operating point straight to gmin
    stepping; from a nodeset, Newton iteration converges in tens of steps.
    """
    start, _ = control_block(deck)
    return (deck[:start] + f".include {nodeset}\n.control\noption noopiter=0"
            + deck[start + len(".control"):])


def solved_deck(folder, name, deck, change=()):
    """One range of a plain deck, run from the nodeset of its own operating point.

    Returns the operating point's node voltages, what its run printed, and
    what the deck printed.
    """
    operating_point = run_ngspice(folder, f"{name}_op", operating_point_deck(deck, change), log)
    voltages = node_voltages(operating_point)
    nodeset = folder / f"{name}_nodeset.inc"
    nodeset.write_text(f"* nodeset from the operating point of {name}_op.sp\n"
                       + "\n".join(nodeset_lines(voltages, taps=True)) + "\n")
    return voltages, operating_point, run_ngspice(folder, name, nodeset_deck(deck, nodeset), log)


# A control line that starts an analysis, which solves its own operating point
ANALYSIS_LINE = re.compile(r"^(op|ac|dc|noise|tran|tf|pz)\b")


def analysis_count(deck):
    start, end = control_block(deck)
    return sum(1 for line in deck[start:end].split("\n") if ANALYSIS_LINE.match(line.strip()))


def solved_half(folder, name, deck, change):
    """One range of a plain deck, and what it printed.

    A range with one analysis runs alone, and its operating point is solved
    by gmin stepping as a first run would solve it, so a nodeset would only
    add a second run. A range with more analyses runs from the nodeset of
    its own operating point.
    """
    if analysis_count(deck) == 1:
        return run_ngspice(folder, name, deck, log)
    return solved_deck(folder, name, deck, change)[2]


def solved_run(folder, name, header, netlist):
    """Run a plain deck whose analyses start from the operating point of their own range.

    A range change moves too many nodes for one nodeset, and at fast_hot and
    85 C a nodeset without the range nets sent every analysis to gmin
    stepping. So each range runs in its own process, side by side. Where a
    range has several analyses, a first run solves its operating point once
    by gmin stepping, and its node voltages become the nodeset of the
    second, the deck's own analyses of that range, which then converge by
    Newton iteration. Each analysis still solves its own operating point to
    the full tolerance.
    """
    folder = Path(folder)
    title, body = (ROOT / f"benches/{name}.sp").read_text().split("\n", 1)
    deck = f"{title}\n.include {header}\n.include {netlist}\n" + body.replace("$ROOT", str(ROOT))
    halves = range_halves(deck)
    names = [name] if len(halves) == 1 else [f"{name}_sensitive", f"{name}_fast"]
    with ThreadPoolExecutor(max_workers=len(halves)) as pool:
        runs = [pool.submit(solved_half, folder, half_name, half, change)
                for half_name, (half, change) in zip(names, halves)]
        output = "\n".join(run.result() for run in runs)
    return figure_lines(output, DECK_FIGURES[name])


def main(argv):
    benches = ("trim", "ac", "startup") + tuple(DECK_FIGURES)
    if len(argv) != 1 or argv[0] not in benches:
        sys.exit("usage: python3 -m ladlux.bench " + "|".join(benches))
    try:
        environment = {key: os.environ[key] for key in
                       ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                        "SIGNOFF_TEMP", "SIGNOFF_DVDD")}
    except KeyError as missing:
        sys.exit(f"bench: {missing} is not set; run this bench through signoff")
    vdd = float(environment["SIGNOFF_VDD"])
    temp = float(environment["SIGNOFF_TEMP"])
    if argv[0] == "startup":
        try:
            cases = startup_bench(Path(environment["SIGNOFF_DIR"]) / "startup",
                                  environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
        except SimulationError as error:
            sys.exit(f"bench startup: {error}")
        for case in cases:
            for name, value in case.items():
                print(f"{name} = {value:.6g}")
        return
    if argv[0] in DECK_FIGURES:
        try:
            lines = solved_run(Path(environment["SIGNOFF_DIR"]) / argv[0], argv[0],
                               environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
        except SimulationError as error:
            sys.exit(f"bench {argv[0]}: {error}")
        for name, value in lines:
            print(f"{name} = {value:.6g}")
        return
    body = fixture(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
    folder = Path(environment["SIGNOFF_DIR"]) / argv[0]
    dvdd = float(environment["SIGNOFF_DVDD"])
    try:
        if argv[0] == "trim":
            figures = trim_bench(folder, body, dvdd, vdd)
        else:
            figures = ac_bench(folder, body, dvdd, vdd, temp)
    except (SimulationError, TrimError) as error:
        sys.exit(f"bench {argv[0]}: {error}")
    for name, value in figures.items():
        for part in value if isinstance(value, tuple) else (value,):
            print(f"{name} = {part:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
