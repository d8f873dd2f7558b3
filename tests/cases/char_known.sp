* known delays for run_char

* edges at 1.0, 1.25 and 1.4 ns on a supply of {vdd}
vstart start 0 pwl(0 0 1n 0 1.01n {vdd})
vearly early 0 pwl(0 0 1.25n 0 1.26n {vdd})
vlate late 0 pwl(0 0 1.4n 0 1.41n {vdd})
vsupply vdd 0 {vdd}
r1 vdd 0 1k

.control
set num_threads=1
tran 1p 2n
let supply = @vsupply[dc]
let mid = 0.5*supply
meas tran t_early trig v(start) val=$&mid rise=1 targ v(early) val=$&mid rise=1
meas tran t_late trig v(start) val=$&mid rise=1 targ v(late) val=$&mid rise=1
let worst_ab_ns = (t_early + t_late + abs(t_early - t_late))/2*1e9
let worst_ba_ns = (t_late + t_early + abs(t_late - t_early))/2*1e9
print worst_ab_ns worst_ba_ns supply
.endc

.end
