* RC load for rc_include.sp
.subckt rc_load in out
r1 in out 1k
c1 out 0 1p
.ends
