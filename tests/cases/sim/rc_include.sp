RC step with the load in an included netlist
.include "@CASES@/rc_load.spice"
v1 in 0 pwl(0 0 1n 0 1.01n 1)
x1 in out rc_load

.control
set num_threads=1
tran 10p 5n
meas tran d_rise trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.endc
.end
