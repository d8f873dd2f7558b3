* write driver bitline level at the start of a write

vsup vdd 0 {vdd}

* driver writing a 0 onto BL, BLB held at its precharge level
xdrv bl blb data wden vdd 0 write_driver
vdata data 0 0
vwden wden 0 {vdd}
vblb blb 0 {vdd}

* The cell's q is held at VDD, the instant before it starts to flip, when its access
* device sinks the most current into the bitline.
xcell bl blb wl vdd 0 bitcell
vwl wl 0 {vdd}
vq xcell.q 0 {vdd}

.control
set num_threads=1
op
let level = 1000 * v(bl)
let current = -1e6 * i(vq)
echo "write_bitline_mv = $&level"
echo "cell_current_ua = $&current"
.endc
.end
