# ----------------------------------------------------------------------
# filter_order7.toml  A seventh-order lowpass, no arrays
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_order7"

[filter]
kind        = "elliptic"
order       = 7
ripple      = 0.1
attenuation = 60.0
passband    = 0.2
stopband    = 0.3
