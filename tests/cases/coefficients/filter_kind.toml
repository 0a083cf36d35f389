# ----------------------------------------------------------------------
# filter_kind.toml  A filter kind that the step does not design
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_kind"

[filter]
kind        = "chebyshev"
order       = 5
ripple      = 0.1
attenuation = 40.0
passband    = 0.2
stopband    = 0.3
