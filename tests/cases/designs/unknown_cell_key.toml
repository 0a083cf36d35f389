# ----------------------------------------------------------------------
# unknown_cell_key.toml  A test cell with a misspelt finger count
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "unknown_cell_key"

[[test_cell]]
name   = "nmos_ring"
kind   = "mos_in_ring"
device = "nmos"
w      = 2.0
l      = 0.13
nf     = 2
