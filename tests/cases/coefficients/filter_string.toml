# ----------------------------------------------------------------------
# filter_string.toml  An attenuation given as text
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_string"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = "40"
passband    = 0.2
stopband    = 0.3
