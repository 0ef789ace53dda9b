# A corner whose process is not one of the kit's
[[corner]]
name = "tt"
process = "nokit"
vdd = 1.8
temp = 25
