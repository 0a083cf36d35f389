# ----------------------------------------------------------------------
# unnamed_cell.toml  A test cell without a name
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "unnamed_cell"

[[test_cell]]
kind   = "mos_in_ring"
device = "nmos"
w      = 2.0
l      = 0.13
ng     = 2
