# Check budget one past the largest unsigned int
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
routing_check_rlimit = 4294967296
