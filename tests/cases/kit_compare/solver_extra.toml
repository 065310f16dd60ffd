# Solver options with the bench's rshunt, in capitals, and one option more

[library]
parasitics = "rc"

[spice]
options = "RSHUNT=1e12 reltol=1e-3"
