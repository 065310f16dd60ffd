# Sign-off configuration without a [spice] section

[library]
parasitics = "rc"
