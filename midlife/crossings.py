"""Crossing-corner runs and their rows"""

import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "studies" / "crossings.toml"

CORNERS = ["ss_cold_high", "ff_hot_low", "ss_cold_fast_passives", "ff_hot_slow_passives"]
BLOCKS = [
    ("bitcell", "bitcell_snm"),
    ("bitcell", "bitcell_read_snm"),
    ("sensor_column", "sensor_snm"),
    ("sensor_column", "sensor_trip"),
    ("precharge, write_driver, sense_amp", "column"),
    ("row_decoder", "row_decoder"),
    ("timing", "powerup"),
    ("timing", "first_read"),
]
# run through benches/char/run_char.py, which reads the schematics alone
CHAR_BENCHES = {"row_decoder"}

NAME = re.compile(r"[A-Za-z_]\w*$")
CHAR_FIGURE = re.compile(r"([A-Za-z_]\w*) = (\S+)$")
EXIT = re.compile(r"exit status (\d+)$")


class CrossingError(ValueError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise CrossingError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise CrossingError(f"{where}: {text!r} is not finite")
    return value


def exit_status(text):
    """The status that the make recipe appends as its last line."""
    lines = text.strip().splitlines()
    match = EXIT.match(lines[-1].strip()) if lines else None
    if not match:
        raise CrossingError("the log has no exit status line")
    return int(match.group(1))


def sim_figures(text, bench):
    """Figures of one bench from the output of signoff sim.

    signoff prints "BENCH CORNER: a=1, b=2..3" for a run that gave figures, with
    least..greatest for a figure printed more than once, and "BENCH CORNER: message"
    for one that failed. Each figure becomes (least, greatest), or None where it
    was printed as none. Returns (figures, message), one of them None.
    """
    lines = [line.strip() for line in text.splitlines()
             if line.startswith(bench + " ") and ": " in line]
    if not lines:
        raise CrossingError(f"no line of bench {bench} in the log")
    if len(lines) > 1:
        raise CrossingError(f"{len(lines)} lines of bench {bench} in the log, expected one")
    body = lines[0].split(": ", 1)[1]
    figures = {}
    for item in body.split(", "):
        name, equals, value = item.partition("=")
        if not equals or not NAME.match(name) or not value or " " in value:
            return None, body
        if name in figures:
            raise CrossingError(f"figure {name} printed twice")
        if value == "none":
            figures[name] = None
            continue
        ends = value.split("..")
        if len(ends) > 2:
            raise CrossingError(f"{name}: {value!r} is not a number or a range")
        least, greatest = _number(ends[0], name), _number(ends[-1], name)
        if greatest < least:
            raise CrossingError(f"{name}: the range {value} is reversed")
        figures[name] = (least, greatest)
    return figures, None


def run_figures(log, bench):
    """Figures of one finished signoff sim run from its log, as sim_figures gives them.

    A missing log, a run that failed or a non-zero exit status raises CrossingError.
    """
    log = pathlib.Path(log)
    if not log.is_file():
        raise CrossingError(f"{log} is missing")
    text = log.read_text()
    figures, message = sim_figures(text, bench)
    if message is not None:
        raise CrossingError(f"{log}: the run failed: {message}")
    if exit_status(text) != 0:
        raise CrossingError(f"{log}: signoff sim exited with an error")
    return figures


def study_main(argv, module, label, table, errors):
    """Command line of a study's table: one argument, the runs folder.

    table(folder) returns the markdown text and the count of runs that failed a
    check of the study. The text, after the commit line, goes to folder/table.md.
    Exits 2 on a wrong call, 1 on an error or a failed run, else 0.
    """
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: python3 -m midlife.{module} RUNS_FOLDER", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[0])
    try:
        body, failed = table(folder)
        text = "\n\n".join([commit_line(folder), body])
    except (CrossingError,) + tuple(errors) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    (folder / "table.md").write_text(text + "\n")
    print(text)
    if failed:
        print(f"\n{label}: {failed} run(s) failed; table written to {folder / 'table.md'}")
    return 1 if failed else 0


def single(figures, name):
    """The one value of a figure that must have been printed once."""
    value = figures.get(name)
    if value is None:
        raise CrossingError(f"no figure {name}")
    if value[0] != value[1]:
        raise CrossingError(f"{name} spans {value[0]:g} to {value[1]:g}, expected one value")
    return value[0]


def shown(value):
    if value is None:
        return ""
    return f"{value[0]:g}" if value[0] == value[1] else f"{value[0]:g} to {value[1]:g}"


def char_figures(text):
    """Figures printed as "name = value" by the characterisation runner."""
    figures = {}
    for line in text.splitlines():
        match = CHAR_FIGURE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise CrossingError(f"figure {match.group(1)} printed twice")
            number = _number(match.group(2), match.group(1))
            figures[match.group(1)] = (number, number)
    return figures


def netlist_kinds(folder):
    """{cell: kind} from the netlists that signoff wrote.

    A schematic is written as CELL.KIND.spice, an extraction as CELL.spice whose first
    line says that it was extracted.
    """
    kinds = {}
    for path in sorted(pathlib.Path(folder).glob("netlists/*.spice")):
        parts = path.name.split(".")
        if len(parts) == 3:
            kinds[parts[0]] = parts[1]
            continue
        first = path.read_text().split("\n", 1)[0]
        if len(parts) != 2 or not first.startswith("*") or "extracted" not in first:
            raise CrossingError(f"netlist {path.name} is neither CELL.KIND.spice nor an extraction")
        kinds[parts[0]] = "extracted"
    if not kinds:
        raise CrossingError(f"no netlists in {folder}")
    return kinds


def describe_kinds(kinds):
    groups = {}
    for cell, kind in sorted(kinds.items()):
        groups.setdefault(kind, []).append(cell)
    if len(groups) == 1:
        return next(iter(groups))
    return "; ".join(f"{kind}: {', '.join(cells)}" for kind, cells in sorted(groups.items()))


def config_rows(config=CONFIG, seen=()):
    """Every [[spec]] of a configuration and of the files that it includes."""
    path = pathlib.Path(config)
    if not path.is_absolute():
        path = ROOT / path
    if not path.is_file():
        raise CrossingError(f"{config} not found")
    if path.resolve() in seen:
        raise CrossingError(f"{config} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{config} is not TOML: {error}") from error
    includes = data.get("include", [])
    rows = []
    for include in [includes] if isinstance(includes, str) else includes:
        rows += config_rows(include, seen + (path.resolve(),))
    return rows + data.get("spec", [])


def crossing_rows(rows, bench):
    """Rows of a bench that hold at every corner and judge each run.

    A row with its own corners does not reach a crossing, and a row with a
    statistic judges a set of samples, not one run. A mismatch row without a
    statistic holds in every sample, so it also holds in the nominal run.
    """
    chosen = []
    for row in rows:
        figure = row.get("figure", "")
        if not figure.startswith(bench + "."):
            continue
        if "corners" in row or "statistic" in row:
            continue
        if "min" not in row and "max" not in row:
            raise CrossingError(f"row {row.get('name')} has no limit")
        chosen.append(row)
    return chosen


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def judge(row, value):
    """met, missed, or failed when the run gave no figure; every value printed must hold."""
    if value is None:
        return "failed"
    least, greatest = value
    if "min" in row and least < row["min"]:
        return "missed"
    if "max" in row and greatest > row["max"]:
        return "missed"
    return "met"


def read_run(folder, corner, bench):
    """Figures, netlists and any failure of one run: a dict."""
    log = pathlib.Path(folder) / corner / f"{bench}.log"
    if not log.is_file():
        return {"figures": {}, "netlist": "none", "failure": "no log"}
    text = log.read_text()
    status = exit_status(text)
    if bench in CHAR_BENCHES:
        figures = char_figures(text)
        failure = None if status == 0 and figures else f"run_char exited with {status}"
        return {"figures": figures, "netlist": "schematic", "failure": failure}
    figures, message = sim_figures(text, bench)
    run_folder = pathlib.Path(folder) / corner / bench
    netlist = describe_kinds(netlist_kinds(run_folder)) if run_folder.is_dir() else "none"
    return {"figures": figures or {}, "netlist": netlist, "failure": message}


def rows_table(runs, rows):
    """Markdown table of every crossing row; also returns the count that is not met."""
    lines = ["| Corner | Block | Bench | Row | Limit | Figure | Status | Netlist |",
             "|---|---|---|---|---|---|---|---|"]
    unmet = 0
    for corner in CORNERS:
        for block, bench in BLOCKS:
            run = runs[corner, bench]
            chosen = crossing_rows(rows, bench)
            if not chosen:
                status = "failed" if run["failure"] else "no row"
                unmet += status == "failed"
                lines.append(f"| {corner} | {block} | {bench} | | | | {status} | {run['netlist']} |")
                continue
            for row in chosen:
                name = row["figure"].split(".", 1)[1]
                value = run["figures"].get(name)
                status = "failed" if run["failure"] else judge(row, value)
                unmet += status != "met"
                unit = row.get("unit", "")
                lines.append(f"| {corner} | {block} | {bench} | {row['name']} | {limit_text(row)} "
                             f"{unit} | {shown(value)} | {status} | {run['netlist']} |")
    return "\n".join(lines), unmet


def figures_tables(runs):
    """One markdown table per bench with every figure at every crossing."""
    parts = []
    for _, bench in BLOCKS:
        names = []
        for corner in CORNERS:
            for name in runs[corner, bench]["figures"]:
                if name not in names:
                    names.append(name)
        lines = [f"### {bench}", "", "| Figure | " + " | ".join(CORNERS) + " |",
                 "|---|" + "---|" * len(CORNERS)]
        for name in names:
            cells = [shown(runs[corner, bench]["figures"].get(name)) for corner in CORNERS]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        failures = [f"{corner}: {runs[corner, bench]['failure']}" for corner in CORNERS
                    if runs[corner, bench]["failure"]]
        if failures:
            lines += [""] + [f"Failed at {text}" for text in failures]
        parts.append("\n".join(lines))
    return "\n\n".join(parts)


def commit_line(folder):
    path = pathlib.Path(folder) / "commit"
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    words = path.read_text().split()
    if len(words) != 2 or words[1] not in ("clean", "modified"):
        raise CrossingError(f"{path} must hold a commit and clean or modified")
    tree = "" if words[1] == "clean" else ", with uncommitted changes"
    return f"Commit {words[0]}{tree}."


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m midlife.crossings RUNS_FOLDER", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[0])
    try:
        rows = config_rows()
        runs = {(corner, bench): read_run(folder, corner, bench)
                for corner in CORNERS for _, bench in BLOCKS}
        table, unmet = rows_table(runs, rows)
        text = "\n\n".join(["## Rows", commit_line(folder), table, "## Figures", figures_tables(runs)])
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    (folder / "table.md").write_text(text + "\n")
    print(text)
    print(f"\ncrossings: {unmet} row(s) not met; table written to {folder / 'table.md'}")
    return 1 if unmet else 0


if __name__ == "__main__":
    sys.exit(main())
