# Resource limit written as a string
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
routing_rlimit = "400000000"
