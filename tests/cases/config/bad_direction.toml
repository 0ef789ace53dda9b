# Pin direction outside input and output
cell = "tavel_test_inv"

[pins]
A = "inout"
Y = "output"
