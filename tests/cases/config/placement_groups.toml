# Two placement groups beside one sizing group
cell = "tavel_test_nand2"

[pins]
A = "input"
B = "input"
Y = "output"

[[placement_group]]
name = "a"
devices = ["MP0", "MN0"]

[[placement_group]]
name = "b"
devices = ["MP1", "MN1"]

[[sizing_group]]
name = "all"
devices = ["MP0", "MN0", "MP1", "MN1"]
