cell = "route_carry_li"

[pins]
A = "input"
B = "input"
CIN = "input"
CB = "output"

[generator]
routing_rlimit = 400000000
routing_check_rlimit = 2000000
allow_met1 = false
