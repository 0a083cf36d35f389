# ----------------------------------------------------------------------
# filter_attenuation_zero.toml  No stopband attenuation
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_attenuation_zero"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = 0.0
passband    = 0.2
stopband    = 0.3
