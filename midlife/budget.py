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
        figures = crossings.run_figures(pathlib.Path(folder) / f"{corner}.log", BENCH)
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
    return crossings.study_main(argv, "budget", "trip_budget",
                                lambda folder: (budget_table(read_runs(folder)), 0), [BudgetError])


if __name__ == "__main__":
    sys.exit(main())
