# ----------------------------------------------------------------------
# filter_order_float.toml  An order written as a fraction
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_order_float"

[filter]
kind        = "elliptic"
order       = 5.0
ripple      = 0.1
attenuation = 40.0
passband    = 0.2
stopband    = 0.3
