# ----------------------------------------------------------------------
# unknown_tgate_key.toml  A switch section with a misspelt key
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "unknown_tgate_key"

[transmission_gate]
nmos_width = 2.0
pmos_w     = 4.0

[[test_cell]]
name = "tgate_dummies"
kind = "transmission_gate"
