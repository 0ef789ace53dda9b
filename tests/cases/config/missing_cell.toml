# No cell name
[pins]
A = "input"
Y = "output"
