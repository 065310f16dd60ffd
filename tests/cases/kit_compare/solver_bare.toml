# Solver option without a value

[library]
parasitics = "rc"

[spice]
options = "rshunt=1e15 reltol"
