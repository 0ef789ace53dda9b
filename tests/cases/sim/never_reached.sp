RC step whose output never reaches the target level
v1 in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 10p 5n
meas tran d_rise trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran d_high trig v(in) val=0.5 rise=1 targ v(out) val=1.5 rise=1
.endc
.end
