# A corner without vdd
[[corner]]
name = "tt"
process = "tt"
temp = 25
