# Only the required keys, the rest take defaults
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"
