# Solver options with rshunt just above the bench's

[library]
parasitics = "rc"

[spice]
options = "rshunt=1.001e12"
