# ----------------------------------------------------------------------
# filter_missing_key.toml  A filter without its stopband edge
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_missing_key"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = 40.0
passband    = 0.2
