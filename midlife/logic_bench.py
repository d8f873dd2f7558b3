"""Run the midlife_ctrl self-checking testbench in Icarus."""

import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "midlife_ctrl.sv"
TESTBENCH = ROOT / "tests" / "midlife_ctrl_tb.sv"
FIGURES = ("checks", "failures", "unknown_outputs")


class BenchError(RuntimeError):
    pass


def parse_report(text):
    """Return the testbench's counts; every count must appear exactly once."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
        if not found[0].isdigit():
            raise BenchError(f"'{name} = {found[0]}' is not a count")
        figures[name] = int(found[0])
    verdicts = re.findall(r"^(PASS|FAIL)$", text, flags=re.MULTILINE)
    if len(verdicts) != 1:
        raise BenchError(f"expected one PASS or FAIL line, found {len(verdicts)}")
    clean = figures["failures"] == 0 and figures["unknown_outputs"] == 0
    if (verdicts[0] == "PASS") != clean:
        raise BenchError(f"verdict {verdicts[0]} disagrees with the counts")
    if figures["checks"] == 0:
        raise BenchError("the testbench checked nothing")
    return figures


def run_testbench(folder, rtl=RTL, testbench=TESTBENCH, libraries=()):
    """Compile and run the testbench in folder and return its counts.

    libraries are more Verilog files, such as cell models for a gate-level netlist in rtl.
    """
    folder = pathlib.Path(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in (rtl, testbench, *libraries):
        if not pathlib.Path(source).is_file():
            raise BenchError(f"{source} is missing")

    program = folder / "midlife_ctrl_tb.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), str(testbench), str(rtl), *map(str, libraries)],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    result = subprocess.run(["vvp", "-n", str(program)], cwd=folder,
                            capture_output=True, text=True)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with code {result.returncode}")
    return parse_report(result.stdout)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m midlife.logic_bench FOLDER", file=sys.stderr)
        return 2
    try:
        figures = run_testbench(argv[1])
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
