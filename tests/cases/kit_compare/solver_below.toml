# Solver options with rshunt just below the bench's

[library]
parasitics = "rc"

[spice]
options = "rshunt=0.999e12"
