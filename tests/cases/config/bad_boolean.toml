# Met1 switch written as a number
cell = "tavel_test_inv"

[pins]
A = "input"
Y = "output"

[generator]
allow_met1 = 1
