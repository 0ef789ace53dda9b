# One device in two placement groups
cell = "tavel_test_nand2"

[pins]
A = "input"
Y = "output"

[[placement_group]]
name = "a"
devices = ["MP0", "MN0"]

[[placement_group]]
name = "b"
devices = ["MP1", "MN0"]

[generator]
placement_deterministic_time = 30.0
routing_candidates = 8
routing_rounds = 600
routing_rlimit = 100000000
routing_met1_target = 1000
routing_wire_target = 1000
extra_sites = 0
allow_met1 = true
break_column = true
narrow_signal = false
