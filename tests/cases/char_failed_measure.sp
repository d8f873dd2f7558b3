* a measure that never triggers

vsupply vdd 0 {vdd}
r1 vdd 0 1k

.control
set num_threads=1
tran 1p 1n
meas tran t_never trig v(vdd) val=0.1 rise=1 targ v(vdd) val=0.2 rise=1
print t_never
.endc

.end
