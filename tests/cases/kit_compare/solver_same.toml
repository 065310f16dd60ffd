# Solver options equal to the bench's rshunt, written another way

[library]
parasitics = "rc"

[spice]
options = "rshunt=1e+12"
