# ----------------------------------------------------------------------
# filter_passband_zero.toml  A passband edge at zero
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_passband_zero"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = 40.0
passband    = 0.0
stopband    = 0.3
