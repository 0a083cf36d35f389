# ----------------------------------------------------------------------
# filter_nan.toml  A passband edge that is not a number
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_nan"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = 40.0
passband    = nan
stopband    = 0.3
