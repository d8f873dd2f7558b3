#!/usr/bin/env python3
"""Run folders of make macro-start for tests/test_macro_start.py"""

import pathlib
import shutil

HERE = pathlib.Path(__file__).resolve().parent
NETLISTS = ["bitcell.schematic.spice", "sense_amp.schematic.spice", "timing.schematic.spice"]

# corner, pattern, mask, bit_errors, spare_errors, read power, buffer power, CPU seconds
RUNS = [
    ("ss_cold", "none", "0.0", 0, 0, 0.1650, 0.4100, 1712),
    ("ss_cold", "all", "65535.0", 0, 0, 0.1652, 0.4102, 1698),
    ("sf_cold", "none", "0.0", 0, 0, 0.1690, 0.3900, 1803),
    ("sf_cold", "all", "65535.0", 0, 0, 0.1693, 0.3904, 1777),
]


def log_text(corner, mask, bit_errors, spare_errors, power, buffers):
    figures = (f"bit_errors={bit_errors}, data_errors={bit_errors}, poll_errors=0, poll_cycles=19, "
               f"spare_errors={spare_errors}, sout_errors={spare_errors}, uncleared_bits=0, "
               f"read_power_mw={power:.4f}, buffer_power_mw={buffers:.4f}, overlap_current_ua=0.000, "
               f"rst_before_restore=1, rst_to_restore_ns=1.988, clk_to_dout_ns=6.227, dout_hold_ns=6.094")
    return (f"macro {corner} shift_mask={mask}: {figures}\n"
            f"Not a sign-off. Schematic of bitcell, sense_amp, timing; runs in build/macro_start/{corner}\n"
            "exit status 0\n")


def write(folder, corner, pattern, mask, bit_errors, spare_errors, power, buffers, cpu):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / f"{pattern}.log").write_text(
        log_text(corner, mask, bit_errors, spare_errors, power, buffers))
    run = folder / corner / pattern
    (run / "netlists").mkdir(parents=True)
    for name in NETLISTS:
        (run / "netlists" / name).write_text(f"* {name.split('.')[0]}\n")
    (run / "netlists" / "sensor_column.spice").write_text("* sensor_column, extracted by Magic\n")
    command = run / "spec" / "macro" / f"{corner}_shift_mask_{mask}"
    command.mkdir(parents=True)
    (command / "command.log").write_text(
        f"macro: 105 cycles at {corner}\nmacro: ngspice took {cpu} s of CPU\nbit_errors = {bit_errors}\n")


def main():
    folder = HERE / "logs"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir()
    (folder / "commit").write_text("abc1234 clean\n")
    for run in RUNS:
        write(folder, *run)
    print(f"make_cases: wrote {len(RUNS)} runs to {folder}")


if __name__ == "__main__":
    main()
