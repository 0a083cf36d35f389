# ----------------------------------------------------------------------
# filter_order_9.toml  Order 9, above the greatest supported
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_order_9"

[filter]
kind        = "elliptic"
order       = 9
ripple      = 0.1
attenuation = 40.0
passband    = 0.2
stopband    = 0.3
