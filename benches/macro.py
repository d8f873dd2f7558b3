#!/usr/bin/env python3
"""Macro testbench: checkerboard, inverse, spare sensor bits, sensor poll, read power."""

import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from midlife import cosim, logic_wave, macro_deck, measure, netlist, spice  # noqa: E402

SHIFT_MV = 100.0
# rows whose P1 is shifted, bit k for row k, unless --at shift_mask=N gives others
EVEN_ROWS = 0x5555
POWER_READS = 8        # back-to-back read cycles in the power window
SAMPLE_BEFORE_EDGE = 0.2   # ns
PLOTTED_ROWS = (0, 1)  # with the even rows shifted, one sensor that trips and one that does not


def shifted_rows(environ=None):
    """Rows whose P1 is shifted, from --at shift_mask=N (SIGNOFF_SHIFT_MASK).

    signoff hands the mask on as a number, 65535 as 65535.0, so any whole number from
    0 to 65535 is taken.
    """
    environ = os.environ if environ is None else environ
    text = environ.get("SIGNOFF_SHIFT_MASK", str(EVEN_ROWS))
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value == int(value) and 0 <= value < 1 << 16):
        raise measure.MeasureError(f"shift mask {text!r} is not a whole number from 0 to 65535")
    return [row for row in range(16) if int(value) >> row & 1]


def checkerboard(row, inverse, even_first):
    word = even_first if row % 2 == 0 else even_first ^ 0xFFFF
    return word ^ 0xFFFF if inverse else word


def sensor_bit(word):
    """SDIN written with a word: opposite bit 15, so a short to the next column shows."""
    return 1 - ((word >> 15) & 1)


def held_bits(even_first):
    """Sensor bits that the inverse pass leaves for the final poll, row by row."""
    return [sensor_bit(checkerboard(row, True, even_first)) for row in range(16)]


def phase(expected):
    """First word of the even rows, 0x5555 or 0xAAAA.

    The final poll shows that it clears a sensor only where the inverse pass has left
    the opposite of the sensor's TRIP bit, so the phase that leaves the most such rows
    is taken. With the even rows shifted, 0x5555 first leaves all 16 rows opposite
    TRIP, where 0xAAAA first would leave TRIP itself in the sensors.
    """
    return max((0x5555, 0xAAAA), key=lambda word: (changed_rows(held_bits(word), expected),
                                                   word == 0x5555))


def schedule(expected):
    """Inputs for each cycle; entry k is sampled at rising edge k.

    expected is the TRIP word of the shift pattern. Returns the cycles, the reads as
    (edge, word, sensor bit), the edge of the final poll and the sensor bits written
    last before it, row by row.
    """
    even_first = phase(expected)
    idle = macro_deck.IDLE
    cycles = macro_deck.start()
    reads = []
    for inverse in (False, True):
        for row in range(16):
            word = checkerboard(row, inverse, even_first)
            cycles.append(dict(idle, ce=1, we=1, swe=1, sdin=sensor_bit(word), addr=row, din=word))
        for row in range(16):
            word = checkerboard(row, inverse, even_first)
            reads.append((len(cycles), word, sensor_bit(word)))
            cycles.append(dict(idle, ce=1, we=0, addr=row))
    held = held_bits(even_first)
    poll_edge = len(cycles)
    cycles.append(dict(idle, poll=1))
    # one edge past the poll budget, so a late BUSY still shows as a count
    cycles += [dict(idle) for _ in range(macro_deck.POLL_EDGES + 1)]
    return cycles, reads, poll_edge, held


def main():
    run = spice.Run()
    text = run.netlist_text()
    shifted = shifted_rows()
    expected = expected_trip(shifted)
    cycles, reads, poll_edge, held = schedule(expected)
    print(f"macro: {len(cycles)} cycles at {run.corner or 'unnamed corner'}, "
          f"{len(shifted)} sensors shifted by {SHIFT_MV:.0f} mV (TRIP {expected:#06x}), "
          f"the final poll must change the sensors of {changed_rows(held, expected)} rows",
          flush=True)

    header, discharge = macro_deck.probes(text)
    outputs = ([f"dout{b}" for b in range(16)] + [f"trip{b}" for b in range(16)]
               + ["sout", "busy", "clk", "vdd_s", "xcore.rst", "xcore.hdr_n", "xcore.dis",
                  "i(vcore)", "i(vlogic)"]
               + header + discharge + macro_deck.sensor_nodes(text, PLOTTED_ROWS))
    alters = macro_deck.shifts(text, shifted, SHIFT_MV)
    deck = macro_deck.deck(run, cycles, outputs, alters, "macro")
    seconds = macro_deck.simulate(run, deck, "macro")
    print(f"macro: ngspice took {seconds:.0f} s of CPU", flush=True)

    time, signals = logic_wave.read_table(run.folder / "macro.txt", outputs)
    rises = logic_wave.crossings(time, signals["clk"], run.vdd / 2, rising=True)
    if len(rises) < len(cycles):
        raise measure.MeasureError(f"{len(rises)} rising clock edges, expected {len(cycles)}")

    # print the function figures before the timing, which fails on a read that never settles
    figures = judge(time, signals, rises, run.vdd, reads, poll_edge, len(cycles), header,
                    discharge, held, expected)
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    for name, value in access_timing(time, signals, rises, run.vdd, reads).items():
        print(f"{name} = {value}")
    return 0


def access_timing(time, signals, rises, vdd, reads):
    """Clock to DOUT and DOUT hold over the reads, as measure.clock_to_output defines them."""
    delay, index, bit = measure.clock_to_output(
        time, signals, "dout", 16, [(rises[edge], rises[edge + 1], word) for edge, word, _ in reads], vdd)
    print(f"macro: slowest read at edge {reads[index][0]}, dout{bit} settled {delay * 1e9:.3f} ns after CLK")
    hold, index, hold_bit = measure.output_hold(
        time, signals, "dout", 16, [(rises[edge + 1], rises[edge + 2], word) for edge, word, _ in reads], vdd)
    print(f"macro: earliest change after the sample edge of the read at edge {reads[index][0]}, "
          f"dout{hold_bit} {hold * 1e9:.3f} ns after CLK")
    return {"clk_to_dout_ns": f"{delay * 1e9:.3f}", "dout_hold_ns": f"{hold * 1e9:.3f}"}


def judge(time, signals, rises, vdd, reads, poll_edge, edges, header, discharge, held, expected):
    """Bit errors, spare errors, poll cycles, read power and the poll's ordering figures.

    header and discharge name the drain-current vectors of each device's fingers.
    """
    before = [t - SAMPLE_BEFORE_EDGE * 1e-9 for t in rises]

    # data: a read at edge k is valid before edge k + 1
    data_errors = 0
    for edge, want, _ in reads:
        got = measure.sample_bits(time, signals, "dout", 16, before[edge + 1], vdd)
        wrong = measure.word_errors(got, want)
        if wrong:
            print(f"macro: read at edge {edge}: {wrong} wrong bits")
        data_errors += wrong

    # poll
    busy = [logic_wave.level(logic_wave.value_at(time, signals["busy"], t), vdd)
            for t in before[:edges]]
    cycles = measure.poll_cycles(busy, poll_edge)
    poll_errors = 0
    final = poll_edge + cycles
    for edge in (len(macro_deck.start()), final):
        trip = measure.sample_bits(time, signals, "trip", 16, before[edge], vdd)
        wrong = measure.word_errors(trip, expected)
        if wrong:
            print(f"macro: TRIP before edge {edge} has {wrong} wrong bits")
        poll_errors += wrong

    # spare bits: SOUT of every read, and TRIP where the final poll must change a sensor
    sout_errors, uncleared = spare_errors(time, signals, before, vdd, reads, final, held, expected)

    # read power over back-to-back reads of the inverse pattern
    first = reads[-16][0] + 4
    power, buffers = read_power(time, signals, vdd, rises[first], rises[first + POWER_READS])

    # poll ordering
    start, stop = rises[poll_edge], rises[poll_edge + 3]
    overlap = measure.overlap_current_ua(time, measure.finger_current([signals[n] for n in header]),
                                         measure.finger_current([signals[n] for n in discharge]), start, stop)
    # RST rises after the poll edge and falls at the falling edge after it, VDD_S after edge 1
    rst_high = measure.first_crossing(time, signals["xcore.rst"], 0.5 * vdd, True, rises[poll_edge])
    rst_low = measure.first_crossing(time, signals["xcore.rst"], 0.1 * vdd, False, rst_high)
    restore = measure.first_crossing(time, signals["vdd_s"], 0.1 * vdd, True, rises[poll_edge + 1])
    return {
        "bit_errors": data_errors + poll_errors,
        "data_errors": data_errors,
        "poll_errors": poll_errors,
        "poll_cycles": cycles,
        "spare_errors": sout_errors + uncleared,
        "sout_errors": sout_errors,
        "uncleared_bits": uncleared,
        "read_power_mw": f"{power:.4f}",
        "buffer_power_mw": f"{buffers:.4f}",
        "overlap_current_ua": f"{overlap:.3f}",
        "rst_before_restore": int(rst_low < restore),
        "rst_to_restore_ns": f"{(restore - rst_low) * 1e9:.3f}",
    }


def spare_errors(time, signals, before, vdd, reads, final, held, expected):
    """Sensor bits read wrongly on SOUT, and TRIP bits that the final poll left uncleared.

    before[k] is the sample time ahead of edge k, final the edge after the final poll,
    held the sensor bits written last before it and expected the TRIP word. A bit is
    uncleared where the sensor held the opposite of its TRIP bit and TRIP does not
    read right after the poll. An undecided level counts as wrong.
    """
    if len(held) != 16 or any(bit not in (0, 1) for bit in held):
        raise measure.MeasureError(f"held sensor bits {held!r} are not 16 bits")
    if "sout" not in signals:
        raise measure.MeasureError("no wave for sout")
    sout_errors = 0
    for edge, _, bit in reads:
        got = logic_wave.level(logic_wave.value_at(time, signals["sout"], before[edge + 1]), vdd)
        if got != bit:
            print(f"macro: read at edge {edge}: SOUT {got}, sensor written with {bit}")
            sout_errors += 1
    trip = measure.sample_bits(time, signals, "trip", 16, before[final], vdd)
    uncleared = 0
    for row in range(16):
        want = (expected >> row) & 1
        if held[row] != want and trip[row] != want:
            print(f"macro: TRIP{row} reads {trip[row]} after the final poll, written {held[row]}")
            uncleared += 1
    return sout_errors, uncleared


def read_power(time, signals, vdd, start, stop):
    """Mean power of the core (vcore) and of the logic's kit buffers (vlogic) in mW."""
    missing = [name for name in ("i(vcore)", "i(vlogic)") if name not in signals]
    if missing:
        raise measure.MeasureError(f"no wave for {', '.join(missing)}")
    return (measure.mean_power_mw(time, signals["i(vcore)"], vdd, start, stop),
            measure.mean_power_mw(time, signals["i(vlogic)"], vdd, start, stop))


def changed_rows(held, expected):
    """Rows whose sensor holds the opposite of its TRIP bit before the final poll."""
    return sum(1 for row, bit in enumerate(held) if bit != (expected >> row) & 1)


def expected_trip(rows):
    return sum(1 << row for row in rows)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, netlist.NetlistError, cosim.CosimError,
            logic_wave.WaveError, measure.MeasureError) as error:
        print(f"macro: {error}", file=sys.stderr)
        sys.exit(1)
