# ----------------------------------------------------------------------
# filter_boolean.toml  A ripple given as a boolean
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_boolean"

[filter]
kind        = "elliptic"
order       = 5
ripple      = true
attenuation = 40.0
passband    = 0.2
stopband    = 0.3
