# Misspelt top-level key
cell = "tavel_test_inv"
peers = "sky130_fd_sc_hd__inv_1"

[pins]
A = "input"
Y = "output"
