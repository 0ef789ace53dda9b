# Integer placement time and every count at its upper edge
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
placement_deterministic_time = 30
routing_candidates = 1000
routing_rounds = 10000
routing_rlimit = 4294967295
routing_met1_target = 100000
routing_wire_target = 100000
extra_sites = 100
allow_met1 = true
break_column = true
narrow_signal = true
