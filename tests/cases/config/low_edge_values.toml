# Small placement time and every count at its lower edge
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
placement_deterministic_time = 0.001
routing_candidates = 1
routing_rounds = 1
routing_rlimit = 1
routing_met1_target = 0
routing_wire_target = 0
extra_sites = 0
allow_met1 = false
break_column = true
narrow_signal = false
