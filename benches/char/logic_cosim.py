#!/usr/bin/env python3
"""Logic co-simulation testbench runner."""

import argparse
import os
import pathlib
import resource
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from midlife import cosim, logic_wave  # noqa: E402

DECK = ROOT / "benches" / "char" / "logic_cosim.sp"
TABLE = "logic_cosim.txt"

CORNERS = {
    "tt": ("mos_tt", "1.20", "27"),
    "ss_cold": ("mos_ss", "1.08", "-40"),
    "ff_hot": ("mos_ff", "1.32", "105"),
    "sf_cold": ("mos_sf", "1.08", "-40"),
    "fs_hot": ("mos_fs", "1.08", "105"),
}

CLOCK_PERIOD = 10e-9
FIRST_EDGE = 5e-9
EDGES = 45
SAMPLE_AFTER_RISE = 1.5e-9
SAMPLE_AFTER_FALL = 1.5e-9
SETTLE_WINDOW = 4.5e-9
SETTLE_LIMIT_NS = 1.0
POLL_EDGES = 19
FIRST_ACCESS = 20
POWERUP_PATTERN = 0x4D2B
PATTERN = 0xB2D4

BUSES = {"row": 4, "wd": 17, "trip": 16}
SINGLES = ["acc", "rd", "wr", "swr", "collapse", "reset", "busy"]
OUTPUTS = ([f"row{bit}" for bit in range(4)] + SINGLES
           + [f"wd{bit}" for bit in range(17)] + [f"trip{bit}" for bit in range(16)])


def expected_states():
    """State of every output after each rising edge of the deck's stimulus."""
    changes = {
        2: dict(collapse=0, reset=0),
        19: dict(busy=0, rd=0),
        21: dict(row=0x5, wd=0x1A5C3, wr=1, rd=0, swr=1, acc=1),
        22: dict(row=0xA, wd=0x0A5C3, wr=0, rd=1, swr=0, acc=1),
        23: dict(rd=0),
        24: dict(busy=1, collapse=1, reset=1),
        25: dict(collapse=0, reset=0),
        42: dict(busy=0, rd=0),
        43: dict(row=0xC, wd=0x15A3C, rd=1, acc=1),
        44: dict(rd=0),
    }
    for row in range(16):
        changes[3 + row] = dict(row=row, rd=1, acc=1)
        changes[26 + row] = dict(row=row, rd=1, acc=1)

    # reset holds the sensor column collapsed with a poll pending
    state = dict(row=0, acc=0, rd=0, wr=0, swr=0, wd=0, collapse=1, reset=1, busy=1, trip=0)
    states = []
    for edge in range(EDGES):
        state["acc"] = 0
        state.update(changes.get(edge, {}))
        for first, pattern in ((4, POWERUP_PATTERN), (27, PATTERN)):
            if first <= edge < first + 16:
                bit = edge - first
                mask = 1 << bit
                state["trip"] = (state["trip"] & ~mask) | (pattern & mask)
        states.append(dict(state))
    return states


def sample(time, signals, when, vdd):
    values = {name: logic_wave.word(time, signals, name, width, when, vdd)
              for name, width in BUSES.items()}
    for name in SINGLES:
        state = logic_wave.level(logic_wave.value_at(time, signals[name], when), vdd)
        if state is None:
            raise logic_wave.WaveError(f"{name} is undecided at {when * 1e9:.3f} ns")
        values[name] = state
    return values


def compare(label, got, want):
    failures = 0
    for name, value in want.items():
        if got[name] != value:
            failures += 1
            print(f"logic_cosim: FAIL {label}: {name} is {got[name]:#x}, expected {value:#x}")
    return failures


def judge(time, signals, vdd):
    """Check the waveforms and return the figures."""
    rises = logic_wave.crossings(time, signals["clk"], vdd / 2, rising=True)
    falls = logic_wave.crossings(time, signals["clk"], vdd / 2, rising=False)
    if len(rises) < EDGES or len(falls) < EDGES:
        raise logic_wave.WaveError(f"{len(rises)} rising and {len(falls)} falling clock edges")
    for edge, when in enumerate(rises[:EDGES]):
        if abs(when - (FIRST_EDGE + edge * CLOCK_PERIOD)) > 0.1e-9:
            raise logic_wave.WaveError(f"rising edge {edge} at {when * 1e9:.3f} ns")

    failures = 0
    busy_before, busy_after, trip_before = [], [], []
    states = expected_states()
    for edge in range(EDGES):
        rise = rises[edge]
        fall = falls[falls > rise][0]
        after_rise = sample(time, signals, rise + SAMPLE_AFTER_RISE, vdd)
        after_fall = sample(time, signals, fall + SAMPLE_AFTER_FALL, vdd)
        failures += compare(f"edge {edge} + 1.5 ns", after_rise, states[edge])
        failures += compare(f"edge {edge}, falling edge + 1.5 ns", after_fall,
                            dict(states[edge], acc=0))
        before = sample(time, signals, rise, vdd)
        busy_before.append(before["busy"])
        trip_before.append(before["trip"])
        busy_after.append(after_rise["busy"])

    rise_settle = []
    fall_settle = []
    for edge in range(1, EDGES):
        rise = rises[edge]
        fall = falls[falls > rise][0]
        for name in OUTPUTS:
            rise_settle.append(logic_wave.settle_time(
                time, signals[name], rise, rise + SETTLE_WINDOW, vdd))
        fall_settle.append(logic_wave.settle_time(
            time, signals["acc"], fall, fall + SETTLE_WINDOW, vdd))

    settle_ns = logic_wave.worst(rise_settle) * 1e9
    acc_fall_ns = logic_wave.worst(fall_settle) * 1e9
    # time the requested poll alone: the poll after reset starts with BUSY already high
    cycles = logic_wave.poll_cycles(busy_before[FIRST_ACCESS:], busy_after[FIRST_ACCESS:],
                                    trip_before[FIRST_ACCESS:], PATTERN)
    if settle_ns > SETTLE_LIMIT_NS:
        failures += 1
        print(f"logic_cosim: FAIL outputs settle {settle_ns:.3f} ns after the clock rise")
    if cycles != POLL_EDGES:
        failures += 1
        print(f"logic_cosim: FAIL poll result seen after {cycles} edges")
    return dict(settle_ns=settle_ns, acc_fall_ns=acc_fall_ns, poll_cycles=cycles,
                failures=failures)


def corner_deck(text, corner):
    """Return the deck text set to a corner; each replaced line must exist once."""
    section, vdd, temp = CORNERS[corner]
    lines = text.splitlines()
    replacements = {
        ".lib cornerMOSlv.lib mos_tt": f".lib cornerMOSlv.lib {section}",
        ".param vdd=1.20": f".param vdd={vdd}",
        ".temp 27": f".temp {temp}",
    }
    for old, new in replacements.items():
        if lines.count(old) != 1:
            raise RuntimeError(f"the deck must hold the line '{old}' exactly once")
        lines[lines.index(old)] = new
    return "\n".join(lines) + "\n"


def prepare(folder, corner):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    spiceinit = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise RuntimeError(f"{spiceinit} is missing")

    # Add the project root to sourcepath so that the deck's spice/ includes resolve
    text = spiceinit.read_text()
    text += f"\nsetcs sourcepath = ( $sourcepath {ROOT} )\n"
    (folder / ".spiceinit").write_text(text)

    (folder / DECK.name).write_text(corner_deck(DECK.read_text(), corner))
    cosim.compile_logic(folder)


def simulate(folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run([ngspice, "-b", DECK.name], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with code {result.returncode}")
    for marker in ("Timestep too small", "simulation(s) aborted", "ERROR"):
        if marker in log_text:
            raise RuntimeError(f"ngspice log contains '{marker}'")
    if "logic_cosim: waveforms written" not in log_text:
        raise RuntimeError("ngspice did not reach the end of the deck")
    return cpu


def run(corner, folder):
    folder = pathlib.Path(folder)
    vdd = float(CORNERS[corner][1])
    print(f"logic_cosim: preparing {folder} at {corner}")
    prepare(folder, corner)
    print("logic_cosim: running ngspice")
    cpu = simulate(folder)
    print(f"logic_cosim: checking {TABLE}")
    time, signals = logic_wave.read_table(folder / TABLE, ["clk"] + OUTPUTS)
    figures = judge(time, signals, vdd)
    figures["cpu_s"] = cpu
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--keep", help="run in this folder and keep it")
    arguments = parser.parse_args(argv)

    try:
        if arguments.keep:
            folder = pathlib.Path(arguments.keep)
            folder.mkdir(parents=True, exist_ok=True)
            figures = run(arguments.corner, folder)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_cosim_") as folder:
                figures = run(arguments.corner, folder)
    except (RuntimeError, logic_wave.WaveError, cosim.CosimError) as error:
        print(f"logic_cosim: FAIL {error}")
        return 1

    print(f"settle_ns = {figures['settle_ns']:.3f}")
    print(f"acc_fall_ns = {figures['acc_fall_ns']:.3f}")
    print(f"poll_cycles = {figures['poll_cycles']}")
    print(f"failures = {figures['failures']}")
    print(f"cpu_s = {figures['cpu_s']:.1f}")
    passed = figures["failures"] == 0
    print("logic_cosim: PASS" if passed else "logic_cosim: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
