# Misspelt generator key
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
routing_limit = 1000
