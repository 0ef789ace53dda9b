# No pins table
cell = "tavel_test_inv"
