# ----------------------------------------------------------------------
# switch_b.toml  Second of two designs that share one cell name
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "switch_b"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = 40.0
passband    = 0.2
stopband    = 0.3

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
