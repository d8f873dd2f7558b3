Write driver writing a data cell at 100 MHz

.include spice/bitcell.spice

.param cyc=10n edge=100p
.param wl_on=2.0n wl_off=5.0n data_on=1.0n
.param value=0

* Bitline load as in the precharge testbench (24 fF each, an estimate), and one data cell
* from its schematic, which stands in as the load that the driver must overpower. The
* cell's access junctions, the write driver's own wiring and its pull-down's drain are
* already part of the 24 fF and come again from the cell and the extracted driver, so the
* load errs high by about 3 fF.
.param cbit=24f

vsup vdd 0 {vdd}

xdut bl blb data wden vdd 0 write_driver
cbl  bl  0 {cbit}
cblb blb 0 {cbit}
xcell bl blb wl vdd 0 bitcell

* WL and WDEN with the column testbench's timing, DATA set 1 ns before. The macro drives
* each from a buf_2 (WDEN into about 37 fF, WL into 20 fF); ideal 100 ps edges stand in.
vwl wl 0 pwl(0 0 {wl_on-edge/2} 0 {wl_on+edge/2} {vdd} {wl_off-edge/2} {vdd} {wl_off+edge/2} 0)
vwden wden 0 pwl(0 0 {wl_on-edge/2} 0 {wl_on+edge/2} {vdd} {wl_off-edge/2} {vdd} {wl_off+edge/2} 0)
vdata data 0 pwl(0 {vdd*(1-value)} {data_on-edge/2} {vdd*(1-value)} {data_on+edge/2} {vdd*value})

* Bitlines precharged and the cell holding the opposite value, as the column starts a write
.ic v(bl)={vdd} v(blb)={vdd} v(xcell.q)={vdd*(1-value)} v(xcell.qb)={vdd*value}

.control
set num_threads=1
save v(wl) v(xcell.q) v(xcell.qb) v(vdd)
let margin_min = 1
let cross_max = 0

* Write a 0 into a cell holding 1, then a 1 into a cell holding 0
foreach value 0 1
  alterparam value = $value
  reset
  tran 5p 6n
  let supply = v(vdd)[0]
  let half = supply / 2
  set half_v = $&half
  let split = v(xcell.q) - v(xcell.qb)
  meas tran probe_wl_fall when v(wl)=$half_v fall=1

  * A cell that ends the run holding its old value was not written, so its crossing is taken
  * at the end of the run and the margin comes out negative.
  let finish = length(split) - 1
  if split[0] * split[finish] < 0
    meas tran probe_cross when split=0 cross=1
    let cross_time = probe_cross
  else
    let cross_time = time[finish]
  end
  let margin = probe_wl_fall - cross_time
  let margin_min = min(margin_min, margin)
  let cross_max = max(cross_max, cross_time - 2.0e-9)
  let margin_ps = 1e12 * margin
  if $value = 0
    echo "write_zero_margin_ps = $&margin_ps"
  else
    echo "write_one_margin_ps = $&margin_ps"
  end
end

let write_margin_ps = 1e12 * margin_min
let cross_ps = 1e12 * cross_max
echo "write_margin_ps = $&write_margin_ps"
echo "flip_after_wl_ps = $&cross_ps"
.endc
.end
