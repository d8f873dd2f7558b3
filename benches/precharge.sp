Precharge equalisation after a write at 100 MHz

.param cyc=10n edge=100p
.param wl_on=2.0n wl_off=5.0n pre_off=0.3n pre_on=5.3n

* Bitline load of one column, 24 fF on each line: 12.7 fF of the schematic array column
* (8 fF of wire and the 16 cells' access junctions, measured with the bitline
* capacitance deck, the largest over the corners), 8.8 fF of the write driver and sense
* amplifier schematics with WDEN and SAE low, and 2.4 fF of wiring that the drawn write
* driver's extraction puts on each bitline. The precharge and the write driver stand at
* the data cell's pitch, so no jog to the array is counted. The figure is an estimate
* until the drawn array and sense amplifier replace it. The stand-in pull-downs below add
* their own junctions again, so the load errs high by about 1 fF.
.param cbit=24f

vsup vdd 0 {vdd}

xdut bl blb pre_n vdd precharge
cbl  bl  0 {cbit}
cblb blb 0 {cbit}

* Write pull-downs, the write driver's 1.0/0.13 NMOS; bl in cycle 0, blb in cycle 1. A full
* write is the largest swing that the precharge must restore; a read moves a bitline less.
xpull_bl  bl  wden_bl  0 0 sg13_lv_nmos w=1.0u l=0.13u
xpull_blb blb wden_blb 0 0 sg13_lv_nmos w=1.0u l=0.13u
vwden_bl wden_bl 0 pwl(0 0
+ {0*cyc+wl_on-edge/2} 0 {0*cyc+wl_on+edge/2} {vdd} {0*cyc+wl_off-edge/2} {vdd} {0*cyc+wl_off+edge/2} 0)
vwden_blb wden_blb 0 pwl(0 0
+ {1*cyc+wl_on-edge/2} 0 {1*cyc+wl_on+edge/2} {vdd} {1*cyc+wl_off-edge/2} {vdd} {1*cyc+wl_off+edge/2} 0)

* PRE_N with the column testbench's timing: asserted (low) from 5.3 ns to 0.3 ns of the
* next cycle. The macro drives it from a buf_8 into about 40 fF; an ideal 100 ps edge
* stands in for that here.
vpre pre_n 0 pulse(0 {vdd} {pre_off-edge/2} {edge} {edge} {pre_on-pre_off-edge} {cyc})

.ic v(bl)={vdd} v(blb)={vdd}

.control
set num_threads=1
save v(bl) v(blb) v(vdd) v(pre_n)
tran 10p 20.5n

let supply = v(vdd)[0]
let imbalance_max = 0
let residue_max = 0
let low_max = supply
let early_imbalance_max = 0
let early_residue_max = 0

* Each write: the pulled bitline at the end of the wordline, both bitlines 0.5 ns after
* PRE_N is asserted, and both at the next rising edge
let cycle = 0
while cycle < 2
  let end_time = cycle * 10e-9 + 5.0e-9
  let edge_time = (cycle + 1) * 10e-9
  set end_v = $&end_time
  set edge_v = $&edge_time
  meas tran probe_end_bl find v(bl) at=$end_v
  meas tran probe_end_blb find v(blb) at=$end_v
  let early_time = cycle * 10e-9 + 5.8e-9
  set early_v = $&early_time
  meas tran probe_early_bl find v(bl) at=$early_v
  meas tran probe_early_blb find v(blb) at=$early_v
  let early_imbalance_max = max(early_imbalance_max, abs(probe_early_bl - probe_early_blb))
  let early_residue_max = max(early_residue_max, max(abs(supply - probe_early_bl), abs(supply - probe_early_blb)))
  meas tran probe_bl find v(bl) at=$edge_v
  meas tran probe_blb find v(blb) at=$edge_v
  let low_max = min(low_max, min(probe_end_bl, probe_end_blb))
  let imbalance_max = max(imbalance_max, abs(probe_bl - probe_blb))
  let residue_max = max(residue_max, max(abs(supply - probe_bl), abs(supply - probe_blb)))
  let cycle = cycle + 1
end

let imbalance_mv = 1000 * imbalance_max
let residue_mv = 1000 * residue_max
let written_mv = 1000 * low_max
let early_imbalance_mv = 1000 * early_imbalance_max
let early_residue_mv = 1000 * early_residue_max
echo "imbalance_mv = $&imbalance_mv"
echo "residue_mv = $&residue_mv"
echo "written_low_mv = $&written_mv"
echo "imbalance_500ps_mv = $&early_imbalance_mv"
echo "residue_500ps_mv = $&early_residue_mv"
.endc
.end
