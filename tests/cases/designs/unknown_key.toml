# ----------------------------------------------------------------------
# unknown_key.toml  A design with an unknown top-level key
# ----------------------------------------------------------------------

kit     = "ihp-sg13g2"
name    = "unknown_key"
voltage = 1.2

[[test_cell]]
name   = "nmos_ring"
kind   = "mos_in_ring"
device = "nmos"
w      = 2.0
l      = 0.13
ng     = 2
