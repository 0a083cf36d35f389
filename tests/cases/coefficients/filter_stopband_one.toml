# ----------------------------------------------------------------------
# filter_stopband_one.toml  A stopband edge at pi
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_stopband_one"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = 40.0
passband    = 0.2
stopband    = 1.0
