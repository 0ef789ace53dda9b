# Check budget of zero
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
routing_check_rlimit = 0
