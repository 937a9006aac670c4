"""ngspice sessions for the command benches."""
import math
import os
import queue
import re
import subprocess
import threading
from pathlib import Path

from .trim import RESET_CODE

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NODE = re.compile(r"^\s*([^\s=]+)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"\bError\b|mismatched XSPICE|[Tt]imestep too small|simulation\(s\) aborted|singular matrix.*failed")
TIMEOUT_S = 1800


class SimulationError(Exception):
    """ngspice failed, or printed no usable figure."""


def parse_figures(text, names):
    """Return {name: float} for each 'name = number' line that names asks for.

    Every name must appear exactly once with a finite number.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        if name in found:
            raise SimulationError(f"figure {name} printed twice")
        try:
            value = float(raw)
        except ValueError as error:
            raise SimulationError(f"figure {name} is not a number: {raw!r}") from error
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is not finite: {raw!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("figures missing: " + ", ".join(missing))
    return found


def fixture(header, netlist):
    """Deck lines that load the corner and the front end with static controls."""
    return f""".include {header}
.include {netlist}
.include {ROOT}/netlist/ladlux_core.sp
.include {ROOT}/benches/fixture.inc
.include {ROOT}/benches/static_ctrl.inc
.include {ROOT}/benches/frontend_static.inc
.param code={RESET_CODE} fast=0 preset=0 iamb=0

* supplies and reference
vavdd avdd_src 0 {{vdd}}
ravdd avdd_src avdd 0.2
vdvdd dvdd_src 0 {{dvdd}}
rdvdd dvdd_src dvdd 0.2
iref avdd iref 10u
rref avdd iref 100meg

* front end, photodiode and comparator load
xfe avdd dvdd in_p in_n out_p out_n iref frontend
xpd in_p in_n pd_k pd_a photodiode
ipd pd_k pd_a dc 0 ac 1
cload out_p out_n 0.5p
"""


def run_ngspice(folder, name, text, log=print):
    """Run one deck in batch mode and return what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log(f"spice: running {deck.name}")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.name}: no result in {TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exit {result.returncode}")
    for line in output.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"{deck.name}: {line.strip()}")
    return output


def run_deck(folder, name, text, names, log=print):
    """Run one deck in batch mode and return the figures named."""
    return parse_figures(run_ngspice(folder, name, text, log), list(names))


def figure_lines(text, names):
    """Every 'name = number' line, in order, as (name, value) pairs.

    Each of names must appear at least once, and every value must be a finite number.
    """
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError as error:
            if name in names:
                raise SimulationError(f"figure {name} is not a number: {raw!r}") from error
            continue
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is not finite: {raw!r}")
        found.append((name, value))
    missing = [name for name in names if name not in {name for name, _ in found}]
    if missing:
        raise SimulationError("figures missing: " + ", ".join(missing))
    return found


def node_voltages(text):
    """The node voltages that 'print all' wrote after an operating point."""
    voltages = {}
    for line in text.splitlines():
        match = NODE.match(line)
        if match and "#" not in match.group(1):
            voltages[match.group(1)] = float(match.group(2))
    if not voltages:
        raise SimulationError("the operating point printed no node voltage")
    return voltages


class Session:
    """One ngspice process in pipe mode, loaded once and driven by commands."""

    def __init__(self, folder, title, body, log=print):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = log
        self.count = 0
        deck = self.folder / "session.sp"
        deck.write_text(f"{title}\n{body}\n.end\n")
        self.transcript = open(self.folder / "session.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck.name], cwd=self.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
            env=dict(os.environ, OMP_NUM_THREADS="1"))
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        # Keep only the outputs, so that a long sweep does not grow to the data-size limit.
        self.command("set num_threads=1\nsave v(out_p) v(out_n)")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, commands, names=()):
        """Send commands, wait for them to finish, and return the figures named."""
        return parse_figures(self.exchange(commands), list(names))

    def node_voltages(self):
        """Solve the operating point and return the voltage of every circuit node."""
        text = self.exchange("save all\nop\nset width=256\nprint all\ndestroy all\n"
                             "delete all\nsave v(out_p) v(out_n)")
        return node_voltages(text)

    def exchange(self, commands):
        """Send commands, wait for them to finish, and return what ngspice printed."""
        self.count += 1
        marker = f"ladlux_done_{self.count}"
        self.process.stdin.write(commands.rstrip("\n") + f'\necho "{marker}"\n')
        self.process.stdin.flush()
        output = []
        while True:
            try:
                line = self.lines.get(timeout=TIMEOUT_S)
            except queue.Empty as error:
                raise SimulationError(f"ngspice gave no answer in {TIMEOUT_S} s") from error
            if line is None:
                raise SimulationError("ngspice ended: " + "".join(output[-5:]).strip())
            self.transcript.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        self.transcript.flush()
        for line in output:
            if FAILURE.search(line):
                raise SimulationError(line.strip())
        return "".join(output)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
        self.transcript.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
