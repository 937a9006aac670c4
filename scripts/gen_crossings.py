#!/usr/bin/env python3
"""Write doc/crossings.rst from the runs of make crossings."""
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/ladlux_crossings.toml"
PREFIX = "crossing_"

ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
RUN_LINE = re.compile(r"^(\S+) (\S+)((?: \S+=\S+)*): (.*)$")
FIGURE_ITEM = re.compile(r"^\w+=\S+$")
END_LINE = re.compile(r"^crossing (\S+) bench (\S+) exit (\d+), from (\d+) to (\d+) s$")
WORST = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(?: \S+)? \(")
VIEWS_LINE = re.compile(r"^Not a sign-off\. (.*?); runs in ")
PASSIVES = {"bcs": "best case", "wcs": "worst case"}
VIEWS = set()


def log(message):
    print(f"gen_crossings: {message}", flush=True)


def drawn_cells(path):
    """Cells that a configuration or its includes give a layout, so they run extracted."""
    data = tomllib.loads((ROOT / path).read_text())
    includes = data.get("include", [])
    cells = [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    for include in [includes] if isinstance(includes, str) else includes:
        cells += drawn_cells(include)
    return cells


def read_config(path, seen=None):
    """Corners and rows of a configuration and every file that it includes."""
    seen = seen if seen is not None else set()
    path = (ROOT / path).resolve()
    if path in seen:
        raise SystemExit(f"gen_crossings: {path} includes itself")
    seen.add(path)
    data = tomllib.loads(path.read_text())
    includes = data.get("include", [])
    corners, rows = [], []
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = read_config(include, seen)
        corners += more_corners
        rows += more_rows
    return corners + data.get("corner", []), rows + data.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "none"


def read_log(path):
    """Row verdicts, other messages and the run's times from one run's terminal output."""
    verdicts, messages, times = {}, [], None
    for line in path.read_text(errors="replace").splitlines():
        line = line.rstrip()
        if match := VIEWS_LINE.match(line):
            VIEWS.add(match.group(1))
            continue
        if not line or line.startswith("Not a sign-off"):
            continue
        if match := ROW_LINE.match(line):
            verdicts[match.group(1)] = (match.group(2), match.group(3))
        elif match := END_LINE.match(line):
            times = (match.group(2), int(match.group(3)), int(match.group(4)), int(match.group(5)))
        elif not ((match := RUN_LINE.match(line))
                  and all(FIGURE_ITEM.match(item)
                          for item in re.sub(r" and \d+ more$", "", match.group(4)).split(", "))):
            messages.append(line)
    return verdicts, messages, times


def read_values(path):
    """Every value of each row, from signoff's values.csv."""
    values = {}
    if not path.exists():
        return values
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                values.setdefault(record["row"], []).append(float(record["value"]))
            except (KeyError, ValueError):
                continue
    return values


def figure_text(detail, values, unit):
    """The worst figure as signoff printed it, and the span of every value."""
    match = WORST.match(detail)
    if not match:
        return "none"
    worst = f"{float(match.group(1)):.4g} {unit}".rstrip()
    if len(values) > 1:
        return f"{worst} ({min(values):.4g} to {max(values):.4g})"
    return worst


def cell(text):
    return text.replace("\n", " ").replace("*", r"\*").replace("`", "'")


def views_text(drawn):
    """Which cells the runs simulated extracted, from the views that each run named."""
    extracted = [name for name in drawn
                 if VIEWS and not any(re.search(rf"\b{name}\b", view) for view in VIEWS)]
    if extracted:
        return (f"The drawn {', '.join(extracted)} is simulated extracted and every other block from "
                "its schematic. Each run named its views as follows.")
    return "Every block is simulated from its schematic. Each run named its views as follows."


def list_table(header, widths, body):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for record in [header] + body:
        lines.append(f"   * - {cell(record[0])}")
        lines += [f"     - {cell(item)}" for item in record[1:]]
    return lines + [""]


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: gen_crossings.py RESULTS_FOLDER OUTPUT.rst")
    results, output = Path(argv[0]), Path(argv[1])
    corners, rows = read_config(CONFIG)
    drawn = drawn_cells(CONFIG)
    own = tomllib.loads((ROOT / CONFIG).read_text())
    crossing_names = [corner["name"] for corner in own.get("corner", [])]
    crossing_rows = [row for row in own.get("spec", [])]
    crossing_benches = {bench["name"] for bench in own.get("bench", [])}
    by_name = {row["name"]: row for row in rows}
    log(f"read {len(crossing_names)} crossings and {len(crossing_rows)} rows from {CONFIG}")

    # Locked rows held at typical alone, on a bench that the crossings run
    typical_only = [row for row in rows if row.get("corners") == ["tt"]
                    and PREFIX + row["figure"].split(".")[0] in crossing_benches]

    # Gather each crossing's verdicts, values, messages and times
    results_by_crossing, failures, spans = {}, [], []
    for crossing in crossing_names:
        folder = results / crossing
        logs = sorted(folder.glob("*.log"))
        if not logs:
            sys.exit(f"gen_crossings: {folder} holds no run log; run make crossings")
        verdicts, values, messages = {}, {}, []
        for log_path in logs:
            run_verdicts, run_messages, times = read_log(log_path)
            verdicts.update(run_verdicts)
            values.update(read_values(folder / log_path.stem / "spec" / "values.csv"))
            if times is None:
                run_messages.append("the run did not finish: the log has no end line")
            else:
                spans.append((crossing,) + times)
            messages += [line if line.startswith(log_path.stem + " ") else f"{log_path.stem}: {line}"
                         for line in run_messages]
        log(f"{crossing}: {len(logs)} runs, {len(verdicts)} row verdicts, {len(messages)} other lines")
        results_by_crossing[crossing] = (verdicts, values)
        if messages:
            failures.append((crossing, messages))

    # Give every row a cell at each crossing
    typical_names = {row["name"] for row in typical_only}
    table, notes = [], []

    def cells(row, judged_by, applicable):
        entries = []
        for crossing in crossing_names:
            if crossing not in judged_by.get("corners", crossing_names):
                entries.append("not run")
                continue
            verdicts, values = results_by_crossing[crossing]
            if judged_by["name"] not in verdicts:
                entries.append("no result")
                continue
            status, detail = verdicts[judged_by["name"]]
            figure = figure_text(detail, values.get(judged_by["name"], []), row.get("unit", ""))
            status = status.replace(" on the schematic", "")
            if not applicable:
                status = "not applicable"
            entries.append(status if figure == "none" else f"{figure}, {status}")
        return entries

    for row in crossing_rows:
        name = row["name"]
        locked = name[len(PREFIX):] if name.startswith(PREFIX) and name[len(PREFIX):] in by_name else None
        applicable = locked not in typical_names
        if not applicable:
            notes.append(f"{locked}: {by_name[locked].get('reason', 'held at typical only')}.")
        table.append([locked or name, limit_text(row)] + cells(row, row, applicable))

    # Add the typical rows that share a figure with a crossing row
    for row in typical_only:
        if PREFIX + row["name"] in by_name:
            continue
        figure_row = next((other for other in crossing_rows if other["figure"] == PREFIX + row["figure"]), None)
        if figure_row is None:
            continue
        notes.append(f"{row['name']}: {row.get('reason', 'held at typical only')}.")
        table.append([row["name"], limit_text(row)] + cells(row, figure_row, False))

    text = [
        ".. Generated by scripts/gen_crossings.py from the results of make crossings",
        "   (build/signoff/ladlux_crossings). Edit the generator, not this file.",
        "",
        "Crossings",
        "=========",
        "",
        "The corners of the sign-off configuration move process, supply, temperature",
        "and passives together. The crossings below pair them the other way, as the",
        "specification's ranges allow, and run the shortest whole-circuit benches once",
        "at each: pulse, ambient, offset, supply and stability. The last crossing is",
        "the level shifter's worst case, where the start-up bench and a transient of",
        "one shifter (benches/lvlshift_flip.sp) run too. The runs are not part of",
        "CI, so you start them with ``make crossings``, which runs a few benches at",
        "a time, each in its own signoff run, and then writes this page.",
        "",
        views_text(drawn),
        "",
    ] + [f"- {view}" for view in sorted(VIEWS)] + [
        "",
        "The crossings",
        "-------------",
        "",
    ]
    body = []
    for corner in corners:
        if corner["name"] in crossing_names:
            passives = PASSIVES.get(corner.get("res", ""), corner.get("res", "typical"))
            body.append([corner["name"], corner["process"], f"{corner['vdd']:g} V",
                         f"{corner.get('params', {}).get('dvdd', 0):g} V", f"{corner['temp']:g} C", passives])
    text += list_table(["Crossing", "Process", "AVDD", "DVDD", "Temperature", "Passives"],
                       [18, 10, 10, 10, 14, 14], body)

    text += [
        "Results",
        "-------",
        "",
        "Each row carries the limit of the sign-off row that it is named after. A",
        "cell gives the worst value that signoff judged at that crossing, with the",
        "span of all values in parentheses where the bench prints more than one, and",
        "signoff's own verdict. The offset row runs one operating point without a",
        "mismatch sample, where the sign-off row takes 20 samples. A stretch row",
        "gates nothing.",
        "",
    ]
    text += list_table(["Row", "Limit"] + crossing_names, [20, 12] + [14] * len(crossing_names), table)
    if notes:
        text += ["These rows are not applicable at the crossings, because the",
                 "specification holds them at typical alone:", ""]
        text += [f"- {note}" for note in notes] + [""]

    text += ["Failed runs", "-----------", ""]
    if failures:
        text += ["signoff prints the reason of a failed run only on the terminal. These are",
                 "the lines of each crossing's log that are neither a figure nor a verdict.", ""]
        for crossing, messages in failures:
            text += [f"{crossing}:", "", "::", ""] + [f"   {line}" for line in messages] + [""]
    else:
        text += ["Every run gave its figures.", ""]

    if spans:
        start = min(span[3] for span in spans)
        end = max(span[4] for span in spans)
        run_minutes = sum(span[4] - span[3] for span in spans) / 60
        # count the benches that ran at once, at each start
        peak = max(sum(1 for other in spans if other[3] <= span[3] < other[4]) for span in spans)
        text += ["Run time", "--------", "",
                 f"The last run took {(end - start) / 60:.1f} minutes of wall time and "
                 f"{run_minutes:.1f} bench-minutes, with up to {peak} benches at a time.",
                 "The command benches run the two ranges of a deck side by side, and the",
                 "start-up bench one power-up at a time.", ""]
        text += list_table(["Crossing", "Bench", "Minutes", "signoff exit status"], [20, 20, 10, 20],
                           [[crossing, bench, f"{(stop - begin) / 60:.1f}", str(status)]
                            for crossing, bench, status, begin, stop in spans])

    output.write_text("\n".join(text).rstrip() + "\n")
    log(f"wrote {output} with {len(table)} table rows")


if __name__ == "__main__":
    main(sys.argv[1:])
