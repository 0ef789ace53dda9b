# A [spice] table without gmin
[spice]
options = "abstol=1e-15"
