#!/usr/bin/env python3
"""Spare-cell testbench: sensors written and read with SWE, then cleared by a poll."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from midlife import cosim, logic_wave, macro_deck, measure, netlist, spice  # noqa: E402

SHIFT_MV = 100.0
SHIFTED_ROWS = [row for row in range(16) if row % 2 == 0]
SAMPLE_BEFORE_EDGE = 0.2   # ns

# Values written into the sensors of rows 0 to 3. Rows 1 and 3 are fresh (read 0 after a
# poll), so a 1 there pulls q low against a fresh P1; rows 0 and 2 are tripped.
FIRST = [0, 1, 1, 0]
SECOND = [1, 0, 0, 1]


def expected_trip():
    return sum(1 << row for row in SHIFTED_ROWS)


def schedule():
    """Inputs for each cycle, the reads with their expected words, and the poll edges."""
    idle = macro_deck.IDLE
    cycles = macro_deck.start()
    polls = [len(cycles)]
    reads = []
    for values in (FIRST, SECOND):
        # data bits opposite the sensor bit, so a short to a neighbour shows
        for row, value in enumerate(values):
            din = 0 if value else 0xFFFF
            cycles.append(dict(idle, ce=1, we=1, swe=1, addr=row, din=din, sdin=value))
        for row, value in enumerate(values):
            reads.append((len(cycles), 0 if value else 0xFFFF, value))
            cycles.append(dict(idle, ce=1, we=0, addr=row))
    poll_edge = len(cycles)
    cycles.append(dict(idle, poll=1))
    cycles += [dict(idle) for _ in range(macro_deck.POLL_EDGES)]
    polls.append(poll_edge + macro_deck.POLL_EDGES)
    return cycles, reads, poll_edge, polls


def judge(path, vdd, reads, poll_edge, polls, edges):
    """Wrong sensor and data bits of the reads, and TRIP after each poll."""
    names = ([f"dout{b}" for b in range(16)] + [f"trip{b}" for b in range(16)]
             + ["sout", "busy", "clk"])
    time, signals = logic_wave.read_table(path, names)
    rises = logic_wave.crossings(time, signals["clk"], vdd / 2, rising=True)
    if len(rises) < edges:
        raise measure.MeasureError(f"{len(rises)} rising clock edges, expected {edges}")
    before = [t - SAMPLE_BEFORE_EDGE * 1e-9 for t in rises]

    # reads: sensor bit on SOUT and the data word, valid before the next edge
    sensor_errors = 0
    data_errors = 0
    for edge, want, value in reads:
        got = measure.sample_bits(time, signals, "dout", 16, before[edge + 1], vdd)
        data_errors += measure.word_errors(got, want)
        bit = logic_wave.level(logic_wave.value_at(time, signals["sout"], before[edge + 1]), vdd)
        if bit != value:
            print(f"sensor_spare: read at edge {edge}: sensor bit {bit}, written {value}")
            sensor_errors += 1

    # TRIP after the power-up poll and after the poll that must clear the written bits
    trip_errors = 0
    for edge in polls:
        busy = logic_wave.level(logic_wave.value_at(time, signals["busy"], before[edge]), vdd)
        if busy != 0:
            raise measure.MeasureError(f"BUSY is {busy} before edge {edge}, expected 0")
        got = measure.sample_bits(time, signals, "trip", 16, before[edge], vdd)
        wrong = measure.word_errors(got, expected_trip())
        if wrong:
            print(f"sensor_spare: TRIP before edge {edge} has {wrong} wrong bits")
        trip_errors += wrong
    return {
        "bit_errors": sensor_errors + data_errors + trip_errors,
        "sensor_errors": sensor_errors,
        "data_errors": data_errors,
        "trip_errors": trip_errors,
    }


def main():
    run = spice.Run()
    text = run.netlist_text()
    cycles, reads, poll_edge, polls = schedule()
    print(f"sensor_spare: {len(cycles)} cycles at {run.corner or 'unnamed corner'}", flush=True)

    outputs = ([f"dout{b}" for b in range(16)] + [f"trip{b}" for b in range(16)]
               + ["sout", "busy", "clk"])
    alters = macro_deck.shifts(text, SHIFTED_ROWS, SHIFT_MV)
    deck = macro_deck.deck(run, cycles, outputs, alters, "sensor_spare")
    seconds = macro_deck.simulate(run, deck, "sensor_spare")
    print(f"sensor_spare: ngspice took {seconds:.0f} s of CPU", flush=True)

    figures = judge(run.folder / "sensor_spare.txt", run.vdd, reads, poll_edge, polls,
                    len(cycles))
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, netlist.NetlistError, cosim.CosimError,
            logic_wave.WaveError, measure.MeasureError) as error:
        print(f"sensor_spare: {error}", file=sys.stderr)
        sys.exit(1)
