# Negative count of extra sites
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
max_widen_sites = -1
