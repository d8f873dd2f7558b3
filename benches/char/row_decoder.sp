* row_decoder characterisation

* wordline load
* Hold both bitlines at vdd. Each data cell stores a 0 on one side, so one access
* device sees an inverted channel and the other does not. 40 um of wire in four
* segments at 3 ohm/um and 0.2 fF/um, with the sensor cell at the far end.
.subckt wordline_load wl far bl vss
r1 wl n1 30
c1 n1 vss 2f
r2 n1 n2 30
c2 n2 vss 2f
r3 n2 n3 30
c3 n3 vss 2f
r4 n3 far 30
c4 far vss 2f
x1 bl n1 vss cell_access
x2 bl n1 vss cell_access
x3 bl n1 vss cell_access
x4 bl n1 vss cell_access
x5 bl n2 vss cell_access
x6 bl n2 vss cell_access
x7 bl n2 vss cell_access
x8 bl n2 vss cell_access
x9 bl n3 vss cell_access
x10 bl n3 vss cell_access
x11 bl n3 vss cell_access
x12 bl n3 vss cell_access
x13 bl far vss cell_access
x14 bl far vss cell_access
x15 bl far vss cell_access
x16 bl far vss cell_access
xs0 bl far vss vss sg13_lv_nmos w=0.5u l=0.13u
xs1 bl far bl vss sg13_lv_nmos w=0.5u l=0.13u
.ends

.subckt cell_access bl wl vss
x0 bl wl vss vss sg13_lv_nmos w=0.3u l=0.13u
x1 bl wl bl vss sg13_lv_nmos w=0.3u l=0.13u
.ends

* supplies
vsupply vdd 0 {vdd}
vbitline bl 0 {vdd}

* address and enable edges through kit buffers
va0 a0_in 0 pwl(0 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0)
va1 a1_in 0 pwl(0 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0)
va2 a2_in 0 pwl(0 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0)
va3 a3_in 0 pwl(0 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0)
ven wlen_in 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 11n {vdd} 11.05n 0)
xba0 a0 a0_in vdd 0 sg13g2_buf_4
xba1 a1 a1_in vdd 0 sg13g2_buf_4
xba2 a2 a2_in vdd 0 sg13g2_buf_4
xba3 a3 a3_in vdd 0 sg13g2_buf_4
xben wlen wlen_in vdd 0 sg13g2_buf_4

xdut a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 row_decoder

* every wordline loaded
xl0 wl0 far0 bl 0 wordline_load
xl1 wl1 far1 bl 0 wordline_load
xl2 wl2 far2 bl 0 wordline_load
xl3 wl3 far3 bl 0 wordline_load
xl4 wl4 far4 bl 0 wordline_load
xl5 wl5 far5 bl 0 wordline_load
xl6 wl6 far6 bl 0 wordline_load
xl7 wl7 far7 bl 0 wordline_load
xl8 wl8 far8 bl 0 wordline_load
xl9 wl9 far9 bl 0 wordline_load
xl10 wl10 far10 bl 0 wordline_load
xl11 wl11 far11 bl 0 wordline_load
xl12 wl12 far12 bl 0 wordline_load
xl13 wl13 far13 bl 0 wordline_load
xl14 wl14 far14 bl 0 wordline_load
xl15 wl15 far15 bl 0 wordline_load

.control
set num_threads=1
save v(a0) v(wlen) v(far0) v(far15) v(wl0)
tran 1p 12n

* WLEN to wordline, address 0 held (WL0 rises at 1 ns, falls at 3 ns)
let supply = @vsupply[dc]
let mid = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply
meas tran t_wlen_rise trig v(wlen) val=$&mid rise=1 targ v(far0) val=$&mid rise=1
meas tran t_wlen_fall trig v(wlen) val=$&mid fall=1 targ v(far0) val=$&mid fall=1

* address to wordline with WLEN high (0 to 15 at 7 ns, back at 9 ns)
meas tran t_addr_rise_15 trig v(a0) val=$&mid rise=1 targ v(far15) val=$&mid rise=1
meas tran t_addr_rise_0 trig v(a0) val=$&mid fall=1 targ v(far0) val=$&mid rise=3
meas tran t_addr_fall_0 trig v(a0) val=$&mid rise=1 targ v(far0) val=$&mid fall=2
meas tran t_addr_fall_15 trig v(a0) val=$&mid fall=1 targ v(far15) val=$&mid fall=1

* wordline slews at the far end
meas tran s_rise_wlen trig v(far0) val=$&low rise=1 targ v(far0) val=$&high rise=1
meas tran s_rise_addr trig v(far15) val=$&low rise=1 targ v(far15) val=$&high rise=1
meas tran s_fall_wlen trig v(far0) val=$&high fall=1 targ v(far0) val=$&low fall=1
meas tran s_fall_addr trig v(far15) val=$&high fall=1 targ v(far15) val=$&low fall=1
meas tran s_rise_near trig v(wl0) val=$&low rise=1 targ v(wl0) val=$&high rise=1

* input edges seen by the decoder
meas tran s_wlen trig v(wlen) val=$&low rise=1 targ v(wlen) val=$&high rise=1
meas tran s_address trig v(a0) val=$&low rise=1 targ v(a0) val=$&high rise=1
meas tran wl_high_min min v(far0) from=2.5n to=2.9n

let wlen_to_wl_rise_ns = t_wlen_rise*1e9
let wlen_to_wl_fall_ns = t_wlen_fall*1e9
let addr_to_wl_rise_ns = (t_addr_rise_15 + t_addr_rise_0 + abs(t_addr_rise_15 - t_addr_rise_0))/2*1e9
let addr_to_wl_fall_ns = (t_addr_fall_0 + t_addr_fall_15 + abs(t_addr_fall_0 - t_addr_fall_15))/2*1e9
let wl_rise_slew_ns = (s_rise_wlen + s_rise_addr + abs(s_rise_wlen - s_rise_addr))/2*1e9
let wl_fall_slew_ns = (s_fall_wlen + s_fall_addr + abs(s_fall_wlen - s_fall_addr))/2*1e9
let wl_near_rise_slew_ns = s_rise_near*1e9
let wlen_slew_ns = s_wlen*1e9
let address_slew_ns = s_address*1e9
let wl_high_v = wl_high_min
print wlen_to_wl_rise_ns wlen_to_wl_fall_ns addr_to_wl_rise_ns addr_to_wl_fall_ns
print wl_rise_slew_ns wl_fall_slew_ns wl_near_rise_slew_ns wlen_slew_ns address_slew_ns wl_high_v
.endc

.end
