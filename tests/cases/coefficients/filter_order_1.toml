# ----------------------------------------------------------------------
# filter_order_1.toml  Order 1, below the least supported
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_order_1"

[filter]
kind        = "elliptic"
order       = 1
ripple      = 0.1
attenuation = 40.0
passband    = 0.2
stopband    = 0.3
