# ----------------------------------------------------------------------
# switch_b.toml  Second of two designs that share one cell name
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "switch_b"

[[test_cell]]
name   = "only_b"
kind   = "mos_in_ring"
device = "nmos"
w      = 2.0
l      = 0.13

# same name as in switch_a.toml, other width
[[test_cell]]
name   = "shared"
kind   = "mos_in_ring"
device = "nmos"
w      = 2.0
l      = 0.13
