# Generator table with no keys
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
