# ----------------------------------------------------------------------
# missing_cell_key.toml  A test cell without its width
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "missing_cell_key"

[[test_cell]]
name   = "nmos_ring"
kind   = "mos_in_ring"
device = "nmos"
l      = 0.13
ng     = 2
