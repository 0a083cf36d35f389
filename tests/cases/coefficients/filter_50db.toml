# ----------------------------------------------------------------------
# filter_50db.toml  A 50 dB lowpass and its own section
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_50db"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = 50.0
passband    = 0.15
stopband    = 0.25

[capacitor_array.main]
unit_side = 12.0
rows      = 12
columns   = 10
ring      = 1
groups    = {cm = 27, cn = 20, ch = 9}
section   = {m = "cm", n = "cn", h = "ch"}
