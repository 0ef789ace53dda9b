cell = "route_inv"

[pins]
A = "input"
Y = "output"

[generator]
placement_deterministic_time = 30.0
routing_candidates = 8
routing_rounds = 100
routing_rlimit = 100000000
routing_met1_target = 1000
routing_wire_target = 1000
extra_sites = 0
allow_met1 = false
break_column = true
narrow_signal = false
