# ----------------------------------------------------------------------
# filter_unknown_key.toml  A filter with a key it does not take
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_unknown_key"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = 40.0
passband    = 0.2
stopband    = 0.3
edge        = 0.3
