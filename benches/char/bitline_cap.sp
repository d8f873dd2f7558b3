* bitline capacitance of one data column

.include spice/levels/array_column.spice

vsup vdd 0 {vdd}

* Column idle: every wordline low, the cells holding q = 0 after the operating point
xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 array_column
vblb blb 0 {vdd}

* Write driver and sense amplifier as a precharge finds them: WDEN and SAE low
xwd bl_side blb_side data 0 vdd 0 write_driver
xsa bl_side blb_side 0 dout vdd 0 sense_amp
vdata data 0 0
vblb_side blb_side 0 {vdd}

* Both bitlines ramped from ground to VDD, as after a full write, slowly enough to draw no dynamic current
vbl bl 0 pwl(0 0 1n 0 3n {vdd} 4n {vdd})
vbl_side bl_side 0 pwl(0 0 1n 0 3n {vdd} 4n {vdd})

.control
set num_threads=1
save i(vbl) i(vbl_side) v(vdd)
tran 10p 4n
meas tran charge integ i(vbl) from=1n to=3n
meas tran charge_side integ i(vbl_side) from=1n to=3n
let supply = v(vdd)[0]
let cap_ff = -1e15 * charge / supply
let side_ff = -1e15 * charge_side / supply
echo "bitline_cap_ff = $&cap_ff"
echo "periphery_cap_ff = $&side_ff"
.endc
.end
