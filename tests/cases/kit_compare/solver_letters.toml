# Solver option whose value is not a number

[library]
parasitics = "rc"

[spice]
options = "rshunt=1e15x"
