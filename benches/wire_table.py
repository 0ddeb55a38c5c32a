#!/usr/bin/env python3
# ============================================================================
# wire_table.py  Wire-load and corner-crossing tables from recorded runs
# ============================================================================

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
PROJECT_ROWS = ROOT / "signoff" / "pll.toml"
PENDING = ROOT / "signoff" / "pending"
RUNS = ROOT / "build" / "wires"
WIRE_DOC = ROOT / "doc" / "wire_loads.rst"
CROSSING_DOC = ROOT / "doc" / "crossings.rst"

BENCHES = ("blocks", "trim", "loop", "gate")
DOCUMENTS = ("wires", "crossings")
SCALES = (1, 2)
RUN_KEYS = ("bench", "corner", "changes", "commit", "command", "exit")
FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")
FAILURE_LINE = re.compile(r"^bench failed: (.*)$", re.M)
# Both benches print their CPU time last, so a run without it stopped early.
LAST_FIGURE = "bench_cpu_min"


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Rows of the limits file
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    quantity: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False
    corners: tuple = ()
    source: str = ""

    def margin(self, value):
        """Distance inside the limit, negative outside it."""
        margins = []
        if self.high is not None:
            margins.append(self.high - value)
        if self.low is not None:
            margins.append(value - self.low)
        return min(margins)

    def limit_text(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g} {self.unit}".strip())
        if self.high is not None:
            parts.append(f"at most {self.high:g} {self.unit}".strip())
        return " and ".join(parts) + " (stretch)" * self.stretch

    def applies(self, corner):
        return not self.corners or corner in self.corners


def row_source(about):
    if about.endswith("(model)"):
        return "model"
    if re.search(r"\(model from [^()]*\)$", about):
        return "model"
    if about.endswith("(transistors)"):
        return "schematic"
    if "model" in about and "transistor" in about:
        return "model against schematic"
    raise TableError(f"the row description {about!r} names neither the model nor the transistors")


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None


def read_limits(path, benches=BENCHES, project=None):
    """Corners of the limits file, and its rows with those of the project's own file."""
    data = read_toml(path)
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    if not corners:
        raise TableError(f"{path}: no corners")
    specs = list(data.get("spec", []))
    if project is not None:
        specs += read_toml(project).get("spec", [])
    rows = []
    for spec in specs:
        bench, _, quantity = spec.get("figure", "").partition(".")
        if bench not in benches:
            continue
        if "min" not in spec and "max" not in spec:
            raise TableError(f"{path}: row {spec['name']} has no limit")
        rows.append(Row(spec["name"], bench, quantity, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                        bool(spec.get("stretch", False)), tuple(spec.get("corners", ())),
                        row_source(spec.get("about", ""))))
    return corners, rows


def read_pending(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split()[0] if line.split() else ""
        if key.startswith("pll:spec:"):
            names.add(key.removeprefix("pll:spec:"))
    return names


# ----------------------------------------------------------------------------
# Recorded runs
# ----------------------------------------------------------------------------
@dataclass
class Run:
    name: str
    bench: str
    corner: str
    changes: dict
    commit: str
    command: str
    figures: dict
    failure: str
    cpu_min: float = None
    before_failure: dict = None

    @property
    def completed(self):
        return not self.failure


def parse_settings(text, where):
    settings = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        key, equals, value = line.partition(" = ")
        if not equals or not key.strip():
            raise TableError(f"{where}:{number}: not 'key = value': {line!r}")
        settings[key.strip()] = value.strip()
    return settings


def parse_figures(text, where):
    """name = number lines; any other line is the bench's prose."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise TableError(f"{where}:{number}: figure {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{where}:{number}: figure {name} is {word}")
        if name in figures and figures[name] != value:
            raise TableError(f"{where}:{number}: figure {name} printed twice, {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def parse_changes(text, where):
    changes = {}
    for item in text.split():
        name, equals, value = item.partition("=")
        if not equals:
            raise TableError(f"{where}: change {item!r} is not name=value")
        try:
            changes[name] = float(value)
        except ValueError:
            raise TableError(f"{where}: change {item!r} has no number") from None
    return changes


def parse_cpu(text, where):
    match = re.search(r"^cpu_s = (\S+) (\S+)$", text, re.M)
    if not match:
        raise TableError(f"{where}: no 'cpu_s = user system' line")
    return (float(match.group(1)) + float(match.group(2))) / 60


def failure_reason(folder, text):
    """The bench's own reason, else signoff's, with paths inside the project made relative."""
    return literal_paths(_reason(folder, text).replace(f"{ROOT}/", ""))


def literal_paths(text):
    """Paths set as literals, since a word ending in an underscore is a link in reStructuredText."""
    return " ".join(f"``{word}``" if "/" in word and not word.startswith("``") else word for word in text.split(" "))


def _reason(folder, text):
    found = FAILURE_LINE.search(text or "")
    if found:
        return found.group(1).strip()
    summary = folder / "sim.txt"
    if summary.is_file():
        for line in summary.read_text(errors="replace").splitlines():
            if re.match(r"^\w+ \S.*: ", line) and not line.startswith("row "):
                return line.split(": ", 1)[1].strip()
    return "the bench printed no figures and no reason"


def read_run(folder):
    folder = Path(folder)
    record = folder / "run.txt"
    if not record.is_file():
        raise TableError(f"{folder}: no run.txt")
    settings = parse_settings(record.read_text(), record)
    missing = [key for key in RUN_KEYS if key not in settings]
    if missing:
        raise TableError(f"{record}: no {', '.join(missing)}")
    if settings["bench"] not in BENCHES:
        raise TableError(f"{record}: bench {settings['bench']!r} is not one of {', '.join(BENCHES)}")

    figures_file = folder / "figures.txt"
    text = figures_file.read_text(errors="replace") if figures_file.is_file() else None
    figures = parse_figures(text, figures_file) if text is not None else {}
    failure, before_failure = "", {}
    if text is None or FAILURE_LINE.search(text) or LAST_FIGURE not in figures:
        failure = failure_reason(folder, text)
        figures, before_failure = {}, figures

    timing = folder / "time.txt"
    cpu = parse_cpu(timing.read_text(), timing) if timing.is_file() else None
    return Run(folder.name, settings["bench"], settings["corner"], parse_changes(settings["changes"], record),
               settings["commit"], settings["command"], figures, failure, cpu, before_failure)


def read_runs(folder):
    folders = sorted(path for path in Path(folder).iterdir() if path.is_dir()) if Path(folder).is_dir() else []
    runs = [read_run(path) for path in folders]
    if not runs:
        raise TableError(f"{folder}: no recorded runs")
    return runs


def wire_scale(run, corners):
    """1 or 2 for a run that changes at most cwire, None for a crossing."""
    if run.corner not in corners:
        raise TableError(f"run {run.name}: no corner {run.corner}")
    if set(run.changes) - {"cwire"}:
        return None
    nominal = float(corners[run.corner]["params"]["cwire"])
    scale = round(run.changes.get("cwire", nominal) / nominal, 6)
    if scale not in SCALES:
        raise TableError(f"run {run.name}: cwire is {scale:g} times the corner's, the table holds 1x and 2x")
    return int(scale)


# ----------------------------------------------------------------------------
# Figures and margins
# ----------------------------------------------------------------------------
def worst(row, values):
    """(corners, value) of the worst of {corner: value}, value None for a failed run.

    A failed run is worse than any figure, and every failed corner is named.
    Ties keep the earlier corner."""
    if not values:
        raise TableError(f"row {row.name}: no figures")
    failed = [corner for corner, value in values.items() if value is None]
    if failed:
        return ", ".join(failed), None
    chosen = None
    for corner, value in values.items():
        if chosen is None or row.margin(value) < row.margin(chosen[1]):
            chosen = (corner, value)
    return chosen


def figure_of(row, run):
    """The row's figure in a run, None if the run failed."""
    if not run.completed:
        return None
    if row.quantity not in run.figures:
        raise TableError(f"run {run.name} completed without printing {row.quantity}, which row {row.name} needs")
    return run.figures[row.quantity]


def printed_quantities(runs):
    return {name for run in runs for name in (run.figures if run.completed else run.before_failure)}


def rows_in_scope(rows, runs, pending):
    """Rows whose figure some completed run printed. A figure that none printed
    is allowed only where a row with that figure stands pending."""
    printed = printed_quantities(runs)
    kept, absent = [], []
    for row in rows:
        if row.quantity in printed:
            kept.append(row)
            continue
        if not any(other.quantity == row.quantity and other.name in pending for other in rows):
            raise TableError(f"no run printed {row.bench}.{row.quantity} for row {row.name}, "
                             "and no row with that figure stands pending")
        absent.append(row)
    return kept, absent


def crossing_rows(rows, runs, pending):
    """Rows of the benches that ran at the crossings. A row that no run printed
    stays as a failure where a run of its bench failed, is left out where it
    stands pending, and stops the table otherwise."""
    printed = printed_quantities(runs)
    ran = {run.bench for run in runs}
    failed = {run.bench for run in runs if not run.completed}
    kept = []
    for row in rows:
        if row.bench not in ran:
            continue
        if row.quantity in printed:
            kept.append(row)
        elif any(other.quantity == row.quantity and other.name in pending for other in rows):
            continue
        elif row.bench in failed:
            kept.append(row)
        else:
            raise TableError(f"no crossing run printed {row.bench}.{row.quantity} for row {row.name}, "
                             "and no row with that figure stands pending")
    return kept


def number(value):
    return f"{value:.4g}"


def signed(value):
    return f"{value:+.4g}"


# ----------------------------------------------------------------------------
# Wire-load table
# ----------------------------------------------------------------------------
def wire_runs(runs, corners, benches):
    """{(bench, scale, corner): run} with exactly one run for each."""
    chosen = {}
    for run in runs:
        scale = wire_scale(run, corners)
        if scale is None:
            continue
        key = (run.bench, scale, run.corner)
        if key in chosen:
            raise TableError(f"runs {chosen[key].name} and {run.name} are both {run.bench} at {run.corner} {scale}x")
        chosen[key] = run
    for bench in benches:
        for scale in SCALES:
            for corner in corners:
                if (bench, scale, corner) not in chosen:
                    raise TableError(f"no {scale}x run of {bench} at {corner}")
    return chosen


def wire_entries(rows, chosen, corners):
    """For each row, {scale: (corner, value, run)} at its worst corner and
    {(scale, corner): value} at every corner it names."""
    entries = []
    for row in rows:
        by_corner, worst_of = {}, {}
        for scale in SCALES:
            values = {corner: figure_of(row, chosen[(row.bench, scale, corner)])
                      for corner in corners if row.applies(corner)}
            by_corner |= {(scale, corner): value for corner, value in values.items()}
            corner, value = worst(row, values)
            worst_of[scale] = (corner, value, [chosen[(row.bench, scale, name)] for name in corner.split(", ")])
        entries.append((row, worst_of, by_corner))
    return entries


def corner_cell(row, value, run):
    if value is not None:
        return number(value)
    if row.quantity in run.before_failure:
        return f"failed, {number(run.before_failure[row.quantity])} printed before the failure"
    return "failed"


def figure_cell(row, corner, value):
    if value is None:
        return f"failed ({corner})"
    return f"{number(value)} {row.unit} ({corner})".replace("  ", " ")


def margin_cell(row, value):
    return "none" if value is None else f"{signed(row.margin(value))} {row.unit}".strip()


def move_cell(row, normal, doubled):
    if normal is None or doubled is None:
        return "none"
    return f"{signed(row.margin(doubled) - row.margin(normal))} {row.unit}".strip()


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(map(str, widths))}")
    out.append("")
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out


def run_lines(runs):
    lines = []
    for run in runs:
        outcome = "completed" if run.completed else f"failed: {run.failure}"
        bench_cpu = number(run.figures[LAST_FIGURE]) if run.completed else "not printed"
        total_cpu = number(run.cpu_min) if run.cpu_min is not None else "not measured"
        lines.append([run.name, f"``{run.command}``", run.commit, outcome, bench_cpu, total_cpu])
    return lines


RUN_HEADER = ["Run", "Command", "Commit", "Outcome", "Bench CPU (min)", "Total CPU (min)"]


def bench_names(benches):
    names = list(benches)
    if len(names) == 1:
        return f"{names[0]} bench"
    return f"{', '.join(names[:-1])} and {names[-1]} benches"


def banner(command, title):
    return [
        f".. Generated by ``{command}`` from the runs recorded in build/wires",
        "   by make wires and make crossings. Edit the generator, not this file.",
        "",
        title,
        "=" * len(title),
        "",
    ]


def wire_document(rows, absent, runs, corners, command, benches=("blocks", "loop")):
    chosen = wire_runs(runs, corners, benches)
    entries = wire_entries(rows, chosen, corners)
    used = sorted(chosen.values(), key=lambda run: (BENCHES.index(run.bench), list(corners).index(run.corner),
                                                    wire_scale(run, corners)))
    names = list(corners)

    out = banner(command, "Wire loads")
    out += [
        "Every local net carries the corner parameter cwire, and the routes of the",
        "top are cwire per micrometre, so a run with cwire at twice the corner's",
        "value (0.30 fF in place of 0.15 fF) doubles every wire load. The rows of",
        f"the {bench_names(benches)} at the normal (1x) and the doubled (2x) wire",
        "loads are listed in the table below, each at its worst corner. The margin",
        "is the distance inside the limit, negative for a miss, and the move is",
        "the 2x margin less the 1x margin.",
        "",
    ]
    lines = []
    for row, worst_of, _ in entries:
        normal, doubled = worst_of[1], worst_of[2]
        lines.append([row.name, row.limit_text(), figure_cell(row, normal[0], normal[1]), margin_cell(row, normal[1]),
                      figure_cell(row, doubled[0], doubled[1]), margin_cell(row, doubled[1]),
                      move_cell(row, normal[1], doubled[1]),
                      ", ".join(run.name for run in normal[2] + doubled[2]), row.source])
    out += list_table(["Row", "Limit", "1x figure", "1x margin", "2x figure", "2x margin", "Move", "Runs (1x, 2x)",
                       "Source"], lines)

    out += ["", "The figures at every corner are listed in the table below, each corner with",
            "the move of its own margin.", ""]
    lines = []
    for row, _, by_corner in entries:
        cells = []
        for corner in names:
            if (1, corner) not in by_corner:
                cells += ["not a corner of the row"] * 3
                continue
            for scale in SCALES:
                cells.append(corner_cell(row, by_corner[(scale, corner)], chosen[(row.bench, scale, corner)]))
            normal, doubled = by_corner[(1, corner)], by_corner[(2, corner)]
            cells.append("none" if normal is None or doubled is None else signed(row.margin(doubled) - row.margin(normal)))
        lines.append([f"{row.name} ({row.unit})" if row.unit else row.name] + cells)
    out += list_table(["Row"] + [f"{corner} {label}" for corner in names for label in ("1x", "2x", "move")], lines)

    if absent:
        names = [row.name for row in absent]
        if len(names) == 1:
            out += ["", f"The row {names[0]} is not printed by these benches yet and stands pending."]
        else:
            out += ["", f"The rows {', '.join(names)} are not printed by these benches yet and stand pending."]

    out += ["", "The runs are listed in the table below. Bench CPU is the simulator time that",
            "the bench counts itself, and total CPU includes signoff and Python.", ""]
    out += list_table(RUN_HEADER, run_lines(used))
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Crossing table
# ----------------------------------------------------------------------------
def crossing_runs(runs, corners):
    found = [run for run in runs if wire_scale(run, corners) is None]
    if not found:
        raise TableError("no crossing runs")
    return sorted(found, key=lambda run: (list(corners).index(run.corner), run.name))


def setting(run, corners, name):
    corner = corners[run.corner]
    if name in run.changes:
        return run.changes[name]
    if name in ("vdd", "temp"):
        return float(corner[name])
    return float(corner["params"][name])


def failed_crossing_cell(row, run):
    if row.quantity not in run.before_failure:
        return "fail, the run failed before printing it"
    value = run.before_failure[row.quantity]
    outside = ", outside the limit" if row.margin(value) < 0 else ""
    return f"fail, the run failed after printing {number(value)}{outside}"


def crossing_document(rows, runs, corners, command):
    crossings = crossing_runs(runs, corners)

    out = banner(command, "Corner crossings")
    benches = [bench for bench in BENCHES if any(run.bench == bench for run in crossings)]
    out += [
        f"Each block's shortest bench, the {bench_names(benches)}, ran at the crossings",
        "of the specification's ranges that the corners themselves do not reach.",
        "The runs are listed in the table below.",
        "",
    ]
    lines = []
    for run in crossings:
        passives = {setting(run, corners, "rscale"), setting(run, corners, "cscale")}
        lines.append([run.name, run.corner, number(setting(run, corners, "vdd")), number(setting(run, corners, "temp")),
                      ", ".join(number(value) for value in sorted(passives)), f"``{run.command}``",
                      "completed" if run.completed else f"failed: {run.failure}"])
    out += list_table(["Crossing", "Devices", "vdd (V)", "Temperature (°C)", "rscale, cscale", "What ran", "Outcome"],
                      lines)

    out += ["", "The rows of the bench at each crossing are listed in the table below. A",
            "failed run fails every row that it measures.", ""]
    lines = []
    for row in rows:
        if not any(row.bench == run.bench for run in crossings):
            continue
        cells = []
        for run in crossings:
            if run.bench != row.bench or not row.applies(run.corner):
                cells.append("not run")
                continue
            value = figure_of(row, run)
            if value is None:
                cells.append(failed_crossing_cell(row, run))
                continue
            verdict = "pass" if row.margin(value) >= 0 else "fail"
            cells.append(f"{number(value)}, {verdict}" + " (stretch)" * (row.stretch and verdict == "fail"))
        lines.append([row.name, row.limit_text()] + cells)
    out += list_table(["Row", "Limit"] + [run.name for run in crossings], lines)

    out += ["", "The CPU time of each run is listed in the table below.", ""]
    out += list_table(RUN_HEADER, run_lines(crossings))
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--project", default=str(PROJECT_ROWS),
                        help="the project's own file of benches, whose rows are added to the limits")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--wires", default=str(WIRE_DOC))
    parser.add_argument("--crossings", default=str(CROSSING_DOC))
    parser.add_argument("--benches", default="blocks,loop",
                        help="comma-separated benches whose rows the tables hold; the wire table needs each at 1x and 2x")
    parser.add_argument("--documents", default="wires,crossings",
                        help="comma-separated documents to write, from wires and crossings")
    args = parser.parse_args(argv)
    benches = tuple(name for name in args.benches.split(",") if name)
    unknown = [name for name in benches if name not in BENCHES]
    if not benches or unknown:
        print(f"wire_table failed: --benches takes names from {', '.join(BENCHES)}", file=sys.stderr)
        return 1
    documents = tuple(name for name in args.documents.split(",") if name)
    if not documents or any(name not in DOCUMENTS for name in documents):
        print(f"wire_table failed: --documents takes names from {', '.join(DOCUMENTS)}", file=sys.stderr)
        return 1
    command = " ".join(["python3 benches/wire_table.py"] + list(sys.argv[1:] if argv is None else argv))
    try:
        corners, rows = read_limits(args.limits, benches, args.project or None)
        runs = [run for run in read_runs(args.runs) if run.bench in benches]
        written = {}
        if "wires" in documents:
            kept, absent = rows_in_scope(rows, runs, read_pending(args.pending))
            written[args.wires] = wire_document(kept, absent, runs, corners, command, benches)
        if "crossings" in documents:
            crossings = crossing_runs(runs, corners)
            kept = crossing_rows(rows, crossings, read_pending(args.pending))
            written[args.crossings] = crossing_document(kept, crossings, corners, command)
    except (TableError, OSError, KeyError) as error:
        print(f"wire_table failed: {error}", file=sys.stderr)
        return 1
    for path, text in written.items():
        Path(path).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
