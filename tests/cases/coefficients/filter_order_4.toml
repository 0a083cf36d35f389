# ----------------------------------------------------------------------
# filter_order_4.toml  An even order, one under the article's
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_order_4"

[filter]
kind        = "elliptic"
order       = 4
ripple      = 0.1
attenuation = 40.0
passband    = 0.2
stopband    = 0.3
