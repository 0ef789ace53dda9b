# Integer placement time, no widening and the largest routing limit
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
placement_deterministic_time = 30
routing_rlimit = 4294967295
max_widen_sites = 0
