# ----------------------------------------------------------------------
# repeated_cell.toml  Two test cells under one name
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "repeated_cell"

[[test_cell]]
name   = "nmos_ring"
kind   = "mos_in_ring"
device = "nmos"
w      = 2.0
l      = 0.13
ng     = 2

[[test_cell]]
name   = "nmos_ring"
kind   = "mos_in_ring"
device = "pmos"
w      = 4.0
l      = 0.13
ng     = 2
