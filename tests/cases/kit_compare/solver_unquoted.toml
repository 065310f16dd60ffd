# Solver options line without quotes

[library]
parasitics = "rc"

[spice]
options = rshunt=1e15
