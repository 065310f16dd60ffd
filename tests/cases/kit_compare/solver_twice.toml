# Solver option given twice

[library]
parasitics = "rc"

[spice]
options = "rshunt=1e15 rshunt=1e12"
