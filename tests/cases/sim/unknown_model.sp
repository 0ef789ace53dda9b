Transistor with a model no library defines
v1 in 0 1.8
m1 out in 0 0 tavel_no_such_model w=1u l=150n
r1 out 0 1k
.tran 10p 1n
.meas tran v_out find v(out) at=0.5n
.end
