# Generator given as a number
cell = "tavel_test_inv"
generator = 1

[pins]
A = "input"
Y = "output"
