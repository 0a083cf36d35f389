# ----------------------------------------------------------------------
# filter_order_6.toml  An even order, one over the article's
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_order_6"

[filter]
kind        = "elliptic"
order       = 6
ripple      = 0.1
attenuation = 40.0
passband    = 0.2
stopband    = 0.3
