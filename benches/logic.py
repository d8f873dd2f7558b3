#!/usr/bin/env python3
"""Logic testbench: the Icarus self-checking bench, as figures."""

import os
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from midlife import logic_bench  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            figures = logic_bench.run_testbench(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_bench_") as scratch:
                figures = logic_bench.run_testbench(scratch)
    except logic_bench.BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
