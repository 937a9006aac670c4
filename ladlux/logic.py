"""Logic bench of ladlux_ctrl in Icarus."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from .spice import ROOT

RTL = "rtl/ladlux_ctrl.sv"
BENCHES = (
    ("ctrl_tb", "ladlux_ctrl_tb", "tests/logic/ladlux_ctrl_tb.sv"),
    ("reset_tb", "ladlux_ctrl_reset_tb", "tests/logic/ladlux_ctrl_reset_tb.sv"),
)
FAILURE_LINE = re.compile(r"^FAIL ", re.M)


class LogicError(Exception):
    """A bench did not compile, did not run to its end, or printed no count."""


def log(message):
    print(message, file=sys.stderr, flush=True)


def bench_failures(output, name):
    """The failure count on a bench's end line, which must be its last line."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    prefix = f"{name}.failures = "
    ends = [line for line in lines if line.startswith(f"{name}.failures")]
    if not ends:
        raise LogicError(f"{name}: no end line '{prefix}N'")
    if len(ends) > 1:
        raise LogicError(f"{name}: {len(ends)} end lines")
    if lines[-1] != ends[0]:
        raise LogicError(f"{name}: output goes on after the end line")
    count = ends[0][len(prefix):] if ends[0].startswith(prefix) else ""
    if not count.isdigit():
        raise LogicError(f"{name}: garbled end line {ends[0]!r}")

    # The count must agree with the failures printed
    printed = len(FAILURE_LINE.findall(output))
    if printed != int(count):
        raise LogicError(f"{name}: end line says {count} failures, {printed} printed")
    return int(count)


def total_failures(counts):
    return sum(counts.values())


def run_tool(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]} did not start: {error}") from error
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited {result.returncode}, see {folder / log_name}:\n"
                         + (result.stdout + result.stderr).strip())
    return result


def run_bench(folder, name, top, source):
    image = folder / f"{name}.vvp"
    log(f"logic: compile {source}")
    compiled = run_tool(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
                         str(ROOT / source), str(ROOT / RTL)], folder, f"{name}_compile.log")
    if compiled.stderr.strip():
        log(compiled.stderr.strip())
    log(f"logic: run {name}")
    result = run_tool(["vvp", "-n", str(image)], folder, f"{name}.log")
    return bench_failures(result.stdout, name)


def main(argv):
    if argv:
        sys.exit("usage: python3 -m ladlux.logic")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    counts = {}
    try:
        for name, top, source in BENCHES:
            counts[name] = run_bench(folder, name, top, source)
            log(f"logic: {name} has {counts[name]} failures (log in {folder / (name + '.log')})")
    except LogicError as error:
        sys.exit(f"logic: {error}")
    log(f"logic: done in {time.monotonic() - start:.1f} s")
    for name, count in counts.items():
        print(f"{name}_failures = {count}")
    print(f"failures = {total_failures(counts)}")


if __name__ == "__main__":
    main(sys.argv[1:])
