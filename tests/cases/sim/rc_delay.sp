RC step response with known delay and slew
.param rload=1k
v1 in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out {rload}
c1 out 0 1p

.control
set num_threads=1
tran 5p 12n
meas tran d_rise trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran t_slew trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
.endc
.end
