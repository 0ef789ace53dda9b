Testbench whose model library is absent
.lib "/nonexistent/tavel/sky130.lib.spice" tt
v1 in 0 1.8
r1 in 0 1k
.tran 10p 1n
.meas tran v_in find v(in) at=0.5n
.end
