# ----------------------------------------------------------------------
# nokit.toml  A design for a kit that sercaplayout does not draw
# ----------------------------------------------------------------------

kit  = "nokit"
name = "nokit"

[[test_cell]]
name   = "nmos_ring"
kind   = "mos_in_ring"
device = "nmos"
w      = 2.0
l      = 0.13
ng     = 2
