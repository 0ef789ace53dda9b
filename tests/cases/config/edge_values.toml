# Integer placement time, no widening, the largest routing limits and windows
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
placement_deterministic_time = 30
routing_rlimit = 4294967295
max_widen_sites = 0
routing_check_rlimit = 4294967295
routing_window = 1000000
routing_window_passes = 100
