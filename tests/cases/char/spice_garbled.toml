# A [spice] table with a word that is not name=number
[spice]
options = "gmin=1e-15 abstol=tiny"
