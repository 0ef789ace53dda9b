# No generator table
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"
