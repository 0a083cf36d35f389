# ----------------------------------------------------------------------
# filter_edges_equal.toml  Passband edge equal to the stopband edge
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_edges_equal"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = 40.0
passband    = 0.3
stopband    = 0.3
