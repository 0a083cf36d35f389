# ----------------------------------------------------------------------
# refused_leaf.toml  A test cell whose finger is too narrow
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "refused_leaf"

[[test_cell]]
name   = "nmos_ring"
kind   = "mos_in_ring"
device = "nmos"
w      = 0.58
l      = 0.13
ng     = 2
