Read SNM of the data cell

xdut bl blb wl vdd 0 bitcell
vsup vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* Force one storage node at a time; the 1 mOhm and 1 TOhm arms swap between sweeps
vforce force 0 0
rqb force xdut.qb 1e12
rq force xdut.q 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set top = $&supply

* q against forced qb
alter rqb 1e-3
dc vforce 0 $top 1m
wrdata vtc_q.txt v(xdut.q)

* qb against forced q
alter rqb 1e12
alter rq 1e-3
dc vforce 0 $top 1m
wrdata vtc_qb.txt v(xdut.qb)
.endc
.end
