# ----------------------------------------------------------------------
# filter_negative_pole.toml  A wide passband whose real pole is negative
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_negative_pole"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = 40.0
passband    = 0.8
stopband    = 0.9
