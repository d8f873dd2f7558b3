#!/usr/bin/env python3
"""Sense amplifier input offset."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from midlife import sense_offset, spice, start  # noqa: E402

# Read cycle of the column bench (ns)
CYCLE = 10.0
EDGE = 0.1
WL_ON, SAE_ON, SAE_OFF, PRE_ON = 2.0, 5.0, 9.3, 5.3

# The bitline split is complete this long before SAE rises
SETTLE = 1.0

# Bitline: the column's estimated 20 fF, fed through a resistor so that it is as soft as a
# floating or cell-driven bitline over the latch's decision
BITLINE_FF = 20
BITLINE_OHM = 10e3

# SAE load of the other 16 columns, as in the column bench
SAE_LOAD_FF = 103


def deck(run):
    """One transient per bisection step, all in one ngspice run."""
    ramp_end = SAE_ON - SETTLE
    edges = f"{WL_ON}n {{vdd}} {ramp_end}n"
    precharge = f"{PRE_ON}n"
    return f"""* sense amplifier input offset
.include {run.header}
.include {run.netlist}

.param vdd={run.vdd} dv=0
* each bitline falls by its share of dv: blb for a positive split, bl for a negative one
.param fall_bl={{(abs(dv) - dv) / 2}} fall_blb={{(abs(dv) + dv) / 2}}

vsup vdd 0 {{vdd}}
vss vss 0 0

* bitlines at the precharge level, pulled apart from the wordline edge, back at VDD after PRE_N
vbl bl_source 0 pwl(0 {{vdd}} {edges} {{vdd - fall_bl}} {precharge} {{vdd - fall_bl}} {PRE_ON + 0.5}n {{vdd}})
vblb blb_source 0 pwl(0 {{vdd}} {edges} {{vdd - fall_blb}} {precharge} {{vdd - fall_blb}} {PRE_ON + 0.5}n {{vdd}})
rbl bl_source bl {BITLINE_OHM}
rblb blb_source blb {BITLINE_OHM}
cbl bl 0 {BITLINE_FF}f
cblb blb 0 {BITLINE_FF}f

* SAE through the column's buf_8 into the load of all columns
vsae sae_in 0 pwl(0 0 {SAE_ON - EDGE / 2}n 0 {SAE_ON + EDGE / 2}n {{vdd}} {SAE_OFF - EDGE / 2}n {{vdd}} {SAE_OFF + EDGE / 2}n 0)
xbuf_sae sae sae_in vdd 0 sg13g2_buf_8
cload_sae sae 0 {SAE_LOAD_FF}f

xdut bl blb sae dout vdd vss sense_amp
xload dout_load dout vdd 0 sg13g2_buf_2

{start.sense_amp("xdut", run.vdd)}

.control
set num_threads=1
save v(bl) v(blb) v(sae) v(dout)
let half = {run.vdd} / 2
set half_v = $&half

* Vectors made before the first transient live in the constant plot and outlast each reset.
* reads printed as TAG [step] dv dout split
let low = {sense_offset.LOW_MV / 1000}
let high = {sense_offset.HIGH_MV / 1000}
let middle = 0
let number = 0

alterparam dv = $&low
reset
tran 10p {CYCLE}n
{measure("END", "low")}
alterparam dv = $&high
reset
tran 10p {CYCLE}n
{measure("END", "high")}

while number < {sense_offset.STEPS}
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  tran 10p {CYCLE}n
{measure("STEP", "middle", indent="  ", index="$&number ")}
  if probe_dout > half
    let high = middle
  else
    let low = middle
  end
  let number = number + 1
end
.endc
.end
"""


def measure(tag, value, indent="", index=""):
    lines = [
        f"meas tran probe_dout find v(dout) at={CYCLE}n",
        "meas tran probe_bl find v(bl) when v(sae)=$half_v rise=1",
        "meas tran probe_blb find v(blb) when v(sae)=$half_v rise=1",
        "let split = probe_bl - probe_blb",
        f"echo {tag} {index}$&{value} $&probe_dout $&split",
    ]
    return "\n".join(indent + line for line in lines)


def main():
    run = spice.Run()
    print(f"sense_amp_offset: corner {run.corner or 'unnamed'}{', seed ' + run.seed if run.seed else ''}, "
          f"{sense_offset.STEPS} steps over {sense_offset.LOW_MV:g} to {sense_offset.HIGH_MV:g} mV", flush=True)
    output = spice.run(deck(run), run.folder, "offset")
    ends = spice.records(output, "END", 3)
    steps = spice.records(output, "STEP", 4)
    offset = sense_offset.offset_mv(ends, steps, run.vdd)
    print(f"offset_mv = {offset:.3f}")
    print(f"sense_amp_offset: resolution {sense_offset.resolution_mv():.3f} mV, dout high above the offset")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, sense_offset.OffsetError) as error:
        print(f"sense_amp_offset: {error}", file=sys.stderr)
        sys.exit(1)
