# ----------------------------------------------------------------------
# filter_ripple_zero.toml  No passband ripple
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_ripple_zero"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.0
attenuation = 40.0
passband    = 0.2
stopband    = 0.3
