#!/usr/bin/env python3
"""Power-up testbench: supply ramp, reset release and the poll that follows."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from midlife import cosim, logic_wave, macro_deck, netlist, poll_path, powerup, spice  # noqa: E402

RAMP = 10000.0          # ns, VDD from 0 to the corner's value
RELEASE_DELAY = 1000.0  # ns, from the end of the ramp to RST_N rising
PERIOD = 10.0           # ns, 100 MHz
EDGE = 0.1              # ns, input and clock edges
EDGES = 24              # rising edges after the release
SHIFT_MV = 30.0
SAMPLE_BEFORE_EDGE = 0.2   # ns
RESET_PULSE = 10.0      # ns
SENSOR = "xsensor.xcol."

# The step limit keeps the ramp to a few thousand steps. Around the clock edges the
# error control takes far shorter steps.
MAX_STEP = 2.0          # ns

RELEASE = RAMP + RELEASE_DELAY
FIRST_EDGE = RELEASE + PERIOD / 2
STOP = FIRST_EDGE + EDGES * PERIOD


def clock(vdd):
    """PWL clock: one pulse early in the ramp, then 100 MHz from the first edge after the release."""
    high = PERIOD / 2 - EDGE
    points = [(0.0, 0.0)]
    for start in [RESET_PULSE] + [FIRST_EDGE + k * PERIOD for k in range(EDGES)]:
        rise = start - EDGE / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + EDGE + high, vdd),
                   (rise + 2 * EDGE + high, 0.0)]
    return "pwl(" + " ".join(f"{time:.3f}n {level}" for time, level in points) + ")"


def deck(run, cells):
    words = " ".join
    held = ["ce", "we", "swe", "poll", "a0", "a1", "a2", "a3", "sdin"] + [f"d{b}" for b in range(16)]
    logic_ports = words(["clk", "rst_n", "ce", "we", "swe", "poll", "a0", "a1", "a2", "a3"]
                        + [f"d{b}" for b in range(16)] + ["sdin", "sout_sa"]
                        + [f"row{b}" for b in range(4)] + ["acc", "rd", "wr", "swr"]
                        + [f"wd{b}" for b in range(17)] + ["collapse", "reset", "busy"]
                        + [f"trip{b}" for b in range(16)] + ["vdd", "vss"])
    outputs = words(["clk", "busy", "vdd_s"] + [f"trip{b}" for b in range(16)]
                    + [SENSOR + node for _, _, q, qb in cells for node in (q, qb)])
    alters = []
    for index, (_, path, _, _) in enumerate(cells):
        instance = netlist.psp_instance(SENSOR + path)
        alters.append(f"let shifted{index} = @{instance}[delvto] + {SHIFT_MV / 1000}")
        alters.append(f"alter @{instance}[delvto] = $&shifted{index}")
    data_loads = []
    for bit in range(16):
        data_loads.append(f"xdata_p{bit} vdd wd{bit} vdd vdd sg13_lv_pmos w=0.6u l=0.13u")
        data_loads.append(f"xdata_n{bit} vss wd{bit} vss vss sg13_lv_nmos w=0.3u l=0.13u")
    return f"""* midlife_sram power-up testbench
.include {run.header}
.include {run.netlist}
.include {ROOT / 'spice' / 'levels' / 'periphery.spice'}
.include {ROOT / 'spice' / 'levels' / 'sensor_slice.spice'}
.include {ROOT / 'spice' / 'levels' / 'logic.spice'}

* Reduced deck: the poll path of the sensor column alone. A run on the full core was
* stopped unfinished after 5 minutes of CPU at tt, so the timing block, the row
* decoder, the sensor slice and its periphery stand here as in the core, and the
* data columns are replaced by kit devices with the gate width that they hang on
* each line.

* supply ramp, blocks and logic on one VDD
vdd vdd 0 pwl(0 0 {RAMP}n {run.vdd})
vss vss 0 0

* reset, released after the ramp through 200 Ohm and 5 fF of wire
vrst_n rst_n_source 0 pwl(0 0 {RELEASE}n 0 {RELEASE + EDGE}n {run.vdd})
rrst_n rst_n_source rst_n 200
crst_n rst_n 0 5f

* clock through 100 Ohm
* The co-simulation sets the logic's inputs before its time 0, so a reset held low
* from the start raises no event in the model. One clock pulse at the start of the
* ramp lets the model take its reset state while the supply is still near 0 V.
vclk clk_source 0 {clock(run.vdd)}
rclk clk_source clk 100

* idle inputs, held low through 200 Ohm and 5 fF of wire
{chr(10).join(f'r{name} {name} vss 200{chr(10)}c{name} {name} 0 5f' for name in held)}

* logic
* The bridges drive the logic's outputs to the final VDD while the supply ramps. The
* kit buffers behind them run from the ramp, so the blocks see levels of their own supply.
xlogic {logic_ports} logic_cosim

* poll path, connected as in the core
{poll_path.blocks()}

* wire loads as in the core
{poll_path.wire_loads()}

* gate loads of the 16 data columns
{poll_path.gate_loads(range(16))}
* write data: one write driver's data inverter on each bit
{chr(10).join(data_loads)}

* KLU with noopiter, as in the trip bisection
.options method=gear reltol=1e-4 klu noopiter
.save {words(f'v({name})' for name in outputs.split())}
.control
set num_threads=1
{chr(10).join(alters)}
* With the logic's A devices in the circuit, ngspice cuts trtol from 7 to 1 for every
* device; xtrtol keeps the default 7. The bench's rows are counts, the same at 1 and at 7,
* and it runs in half the time (doc/notes/macro_runtime.md).
set xtrtol=7
tran 1n {STOP}n 0 {MAX_STEP}n
set wr_singlescale
set wr_vecnames
wrdata powerup.txt {outputs}
echo powerup: waveforms written
.endc
.end
"""


def judge(path, vdd, cells):
    """Sensor states and TRIP after the poll, and the edges that saw BUSY high."""
    nodes = [SENSOR + node for _, _, q, qb in cells for node in (q, qb)]
    names = ["clk", "busy"] + [f"trip{b}" for b in range(16)] + nodes
    time, signals = logic_wave.read_table(path, names)
    rises = logic_wave.crossings(time, signals["clk"], vdd / 2, rising=True)
    rises = rises[rises > RELEASE * 1e-9]
    if len(rises) != EDGES:
        raise powerup.PowerupError(f"{len(rises)} rising clock edges after the release, "
                                   f"expected {EDGES}")
    before = [edge - SAMPLE_BEFORE_EDGE * 1e-9 for edge in rises]
    busy = [logic_wave.level(logic_wave.value_at(time, signals["busy"], t), vdd) for t in before]
    cycles = powerup.busy_cycles(busy)

    end = time[-1]
    states = []
    for cell, _, q, qb in cells:
        state = powerup.sensor_state(logic_wave.value_at(time, signals[SENSOR + q], end),
                                     logic_wave.value_at(time, signals[SENSOR + qb], end), vdd)
        if state != 1:
            print(f"powerup: sensor {cell} is {'undecided' if state is None else 'tripped'}")
        states.append(state)
    trip = [logic_wave.level(logic_wave.value_at(time, signals[f"trip{b}"], end), vdd)
            for b in range(16)]
    return {"powerup_errors": powerup.powerup_errors(states, trip),
            "powerup_busy_cycles": cycles}


def main():
    run = spice.Run()
    cells = netlist.find_p1(run.netlist_text())
    print(f"powerup: {RAMP / 1000:.0f} us ramp to {run.vdd} V at {run.corner or 'unnamed corner'}, "
          f"{len(cells)} sensors shifted by {SHIFT_MV:.0f} mV", flush=True)

    seconds = macro_deck.simulate(run, deck(run, cells), "powerup")
    print(f"powerup: ngspice took {seconds:.0f} s of CPU", flush=True)

    for name, value in judge(run.folder / "powerup.txt", run.vdd, cells).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, netlist.NetlistError, cosim.CosimError,
            logic_wave.WaveError, powerup.PowerupError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        sys.exit(1)
