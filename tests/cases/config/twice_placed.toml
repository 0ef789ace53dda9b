# One device in two placement groups
cell = "tavel_test_nand2"

[pins]
A = "input"
Y = "output"

[[placement_group]]
name = "a"
devices = ["MP0", "MN0"]

[[placement_group]]
name = "b"
devices = ["MP1", "MN0"]
