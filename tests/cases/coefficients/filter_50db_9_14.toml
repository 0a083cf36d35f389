# ----------------------------------------------------------------------
# filter_50db_9_14.toml  A 50 dB lowpass, section of the article's
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_50db_9_14"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = 50.0
passband    = 0.15
stopband    = 0.25

[capacitor_array.main]
unit_side = 12.0
rows      = 8
columns   = 8
ring      = 1
groups    = {cm = 14, cn = 9, ch = 9}
section   = {m = "cm", n = "cn", h = "ch"}
