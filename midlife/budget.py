"""Trip shift against process and passives alone, for the datasheet's error budget"""

import pathlib
import sys

from midlife import crossings

BENCH = "sensor_trip"
REFERENCE = "tt"
GROUPS = {
    "process": ["ss_typical", "ff_typical", "sf_typical", "fs_typical"],
    "passives": ["slow_passives", "fast_passives"],
}
CORNERS = [REFERENCE] + [corner for corners in GROUPS.values() for corner in corners]


class BudgetError(ValueError):
    pass


def read_runs(folder):
    """{corner: (trip shift in mV, netlists)} from the logs of make trip-budget."""
    runs = {}
    for corner in CORNERS:
        log = pathlib.Path(folder) / f"{corner}.log"
        if not log.is_file():
            raise BudgetError(f"{log} is missing")
        text = log.read_text()
        figures, message = crossings.sim_figures(text, BENCH)
        if message is not None:
            raise BudgetError(f"{corner} failed: {message}")
        if crossings.exit_status(text) != 0:
            raise BudgetError(f"{corner}: signoff sim exited with an error")
        kinds = crossings.netlist_kinds(pathlib.Path(folder) / corner)
        runs[corner] = (crossings.single(figures, "trip_shift_mv"), crossings.describe_kinds(kinds))
    return runs


def spreads(runs):
    """{group: (largest move from the reference in mV, with its sign, and its corner)}."""
    if REFERENCE not in runs:
        raise BudgetError(f"no run at {REFERENCE}")
    reference = runs[REFERENCE][0]
    result = {}
    for group, corners in GROUPS.items():
        missing = [corner for corner in corners if corner not in runs]
        if missing:
            raise BudgetError(f"no run at {', '.join(missing)}")
        worst = max(corners, key=lambda corner: abs(runs[corner][0] - reference))
        result[group] = (runs[worst][0] - reference, worst)
    return result


def budget_table(runs):
    reference = runs[REFERENCE][0]
    lines = ["| Corner | Moved | trip_shift_mv | Against tt (mV) | Netlist |", "|---|---|---|---|---|",
             f"| {REFERENCE} | nothing | {reference:.1f} | 0.0 | {runs[REFERENCE][1]} |"]
    for group, corners in GROUPS.items():
        for corner in corners:
            trip, kinds = runs[corner]
            lines.append(f"| {corner} | {group} | {trip:.1f} | {trip - reference:+.1f} | {kinds} |")
    lines.append("")
    for group, (move, corner) in spreads(runs).items():
        lines.append(f"Largest move with the {group}: {move:+.1f} mV at {corner}.")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m midlife.budget RUNS_FOLDER", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[0])
    try:
        text = "\n\n".join([crossings.commit_line(folder), budget_table(read_runs(folder))])
    except (BudgetError, crossings.CrossingError) as error:
        print(f"trip_budget: {error}", file=sys.stderr)
        return 1
    (folder / "table.md").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
