"""Macro runs at the cold corners with no sensor and every sensor shifted"""

import pathlib
import re
import sys

from midlife import crossings

CORNERS = ["ss_cold", "sf_cold"]
PATTERNS = [("none", "no sensor"), ("all", "every sensor")]
BENCH = "macro"
ERRORS = ["bit_errors", "data_errors", "poll_errors", "spare_errors"]
FORMATS = dict({name: "{:g}" for name in ERRORS + ["poll_cycles"]},
               read_power_mw="{:.4f}", buffer_power_mw="{:.4f}", clk_to_dout_ns="{:.3f}")
FIGURES = list(FORMATS)
CPU = re.compile(r"^macro: ngspice took (\d+) s of CPU$", re.M)


class StartError(ValueError):
    pass


def cpu_seconds(folder):
    """ngspice CPU seconds that the bench printed in the command log of its run folder."""
    logs = sorted(pathlib.Path(folder).glob(f"spec/{BENCH}/*/command.log"))
    if len(logs) != 1:
        raise StartError(f"{folder}: {len(logs)} command logs of bench {BENCH}, expected one")
    found = CPU.findall(logs[0].read_text())
    if len(found) != 1:
        raise StartError(f"{logs[0]}: {len(found)} lines with the CPU time, expected one")
    return int(found[0])


def read_runs(folder):
    """{(corner, pattern): figures} from the runs of make macro-start; a failed run raises."""
    runs = {}
    for corner in CORNERS:
        for pattern, _ in PATTERNS:
            figures = crossings.run_figures(pathlib.Path(folder) / corner / f"{pattern}.log", BENCH)
            run = {name: crossings.single(figures, name) for name in FIGURES}
            run_folder = pathlib.Path(folder) / corner / pattern
            run["cpu_s"] = cpu_seconds(run_folder)
            run["netlist"] = crossings.describe_kinds(crossings.netlist_kinds(run_folder))
            runs[corner, pattern] = run
    return runs


def runs_table(runs):
    """Markdown table of the runs, and the number of runs with an error."""
    lines = ["| Corner | Shifted | bit_errors | data_errors | poll_errors | spare_errors | poll_cycles "
             "| read_power_mw | buffer_power_mw | clk_to_dout_ns | CPU (s) | Netlist |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    failed = 0
    for corner in CORNERS:
        for pattern, label in PATTERNS:
            run = runs[corner, pattern]
            failed += any(run[name] != 0 for name in ERRORS)
            lines.append(f"| {corner} | {label} | " + " | ".join(FORMATS[name].format(run[name]) for name in FIGURES)
                         + f" | {run['cpu_s']} | {run['netlist']} |")
    return "\n".join(lines), failed


def main(argv=None):
    return crossings.study_main(argv, "macro_start", "macro_start",
                                lambda folder: runs_table(read_runs(folder)), [StartError])


if __name__ == "__main__":
    sys.exit(main())
