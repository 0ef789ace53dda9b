cell = "route_inv"

[pins]
A = "input"
Y = "output"

[generator]
routing_rlimit = 100000000
