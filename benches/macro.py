#!/usr/bin/env python3
"""Macro testbench: checkerboard, inverse, sensor poll, read power."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from midlife import cosim, logic_wave, macro_deck, measure, netlist, spice  # noqa: E402

SHIFT_MV = 100.0
SHIFTED_ROWS = [row for row in range(16) if row % 2 == 0]
POWER_READS = 8        # back-to-back read cycles in the power window
SAMPLE_BEFORE_EDGE = 0.2   # ns
PLOTTED_ROWS = (0, 1)  # one shifted sensor that trips and one that does not


def checkerboard(row, inverse):
    word = 0xAAAA if row % 2 == 0 else 0x5555
    return word ^ 0xFFFF if inverse else word


def schedule():
    """Inputs for each cycle; entry k is sampled at rising edge k."""
    idle = macro_deck.IDLE
    cycles = macro_deck.start()
    reads = []
    for inverse in (False, True):
        for row in range(16):
            cycles.append(dict(idle, ce=1, we=1, addr=row, din=checkerboard(row, inverse)))
        for row in range(16):
            reads.append((len(cycles), checkerboard(row, inverse)))
            cycles.append(dict(idle, ce=1, we=0, addr=row))
    poll_edge = len(cycles)
    cycles.append(dict(idle, poll=1))
    # one edge past the poll budget, so a late BUSY still shows as a count
    cycles += [dict(idle) for _ in range(macro_deck.POLL_EDGES + 1)]
    return cycles, reads, poll_edge


def main():
    run = spice.Run()
    text = run.netlist_text()
    cycles, reads, poll_edge = schedule()
    print(f"macro: {len(cycles)} cycles at {run.corner or 'unnamed corner'}, "
          f"{len(SHIFTED_ROWS)} sensors shifted by {SHIFT_MV:.0f} mV", flush=True)

    header, discharge = macro_deck.probes(text)
    outputs = ([f"dout{b}" for b in range(16)] + [f"trip{b}" for b in range(16)]
               + ["busy", "clk", "vdd_s", "xcore.rst", "xcore.hdr_n", "xcore.dis", "i(vcore)"]
               + header + discharge + macro_deck.sensor_nodes(text, PLOTTED_ROWS))
    alters = macro_deck.shifts(text, SHIFTED_ROWS, SHIFT_MV)
    deck = macro_deck.deck(run, cycles, outputs, alters, "macro")
    seconds = macro_deck.simulate(run, deck, "macro")
    print(f"macro: ngspice took {seconds:.0f} s of CPU", flush=True)

    time, signals = logic_wave.read_table(run.folder / "macro.txt", outputs)
    rises = logic_wave.crossings(time, signals["clk"], run.vdd / 2, rising=True)
    if len(rises) < len(cycles):
        raise measure.MeasureError(f"{len(rises)} rising clock edges, expected {len(cycles)}")

    # print the function figures before the timing, which fails on a read that never settles
    figures = judge(time, signals, rises, run.vdd, reads, poll_edge, len(cycles), header, discharge)
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    for name, value in access_timing(time, signals, rises, run.vdd, reads).items():
        print(f"{name} = {value}")
    return 0


def access_timing(time, signals, rises, vdd, reads):
    """Clock to DOUT and DOUT hold over the reads, as measure.clock_to_output defines them."""
    delay, index, bit = measure.clock_to_output(
        time, signals, "dout", 16, [(rises[edge], rises[edge + 1], word) for edge, word in reads], vdd)
    print(f"macro: slowest read at edge {reads[index][0]}, dout{bit} settled {delay * 1e9:.3f} ns after CLK")
    hold, index, hold_bit = measure.output_hold(
        time, signals, "dout", 16, [(rises[edge + 1], rises[edge + 2], word) for edge, word in reads], vdd)
    print(f"macro: earliest change after the sample edge of the read at edge {reads[index][0]}, "
          f"dout{hold_bit} {hold * 1e9:.3f} ns after CLK")
    return {"clk_to_dout_ns": f"{delay * 1e9:.3f}", "dout_hold_ns": f"{hold * 1e9:.3f}"}


def judge(time, signals, rises, vdd, reads, poll_edge, edges, header, discharge):
    """Bit errors, poll cycles, read power and the poll's ordering figures.

    header and discharge name the drain-current vectors of each device's fingers.
    """
    before = [t - SAMPLE_BEFORE_EDGE * 1e-9 for t in rises]

    # data: a read at edge k is valid before edge k + 1
    data_errors = 0
    for edge, want in reads:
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
    for edge in (len(macro_deck.start()), poll_edge + cycles):
        trip = measure.sample_bits(time, signals, "trip", 16, before[edge], vdd)
        wrong = measure.word_errors(trip, expected_trip())
        if wrong:
            print(f"macro: TRIP before edge {edge} has {wrong} wrong bits")
        poll_errors += wrong

    # read power over back-to-back reads of the inverse pattern
    first = reads[-16][0] + 4
    power = measure.mean_power_mw(time, signals["i(vcore)"], vdd, rises[first],
                                  rises[first + POWER_READS])

    # poll ordering
    start, stop = rises[poll_edge], rises[poll_edge + 3]
    overlap = measure.overlap_current_ua(time, measure.finger_current([signals[n] for n in header]),
                                         measure.finger_current([signals[n] for n in discharge]), start, stop)
    release = rises[poll_edge + 1]
    rst_low = measure.first_crossing(time, signals["xcore.rst"], 0.1 * vdd, False, release)
    restore = measure.first_crossing(time, signals["vdd_s"], 0.1 * vdd, True, release)
    return {
        "bit_errors": data_errors + poll_errors,
        "data_errors": data_errors,
        "poll_errors": poll_errors,
        "poll_cycles": cycles,
        "read_power_mw": f"{power:.4f}",
        "overlap_current_ua": f"{overlap:.3f}",
        "rst_before_restore": int(rst_low < restore),
        "rst_to_restore_ns": f"{(restore - rst_low) * 1e9:.3f}",
    }


def expected_trip():
    return sum(1 << row for row in SHIFTED_ROWS)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, netlist.NetlistError, cosim.CosimError,
            logic_wave.WaveError, measure.MeasureError) as error:
        print(f"macro: {error}", file=sys.stderr)
        sys.exit(1)
