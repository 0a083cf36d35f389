# ----------------------------------------------------------------------
# section_no_n.toml  A section that names no group for n
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "section_no_n"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = 40.0
passband    = 0.2
stopband    = 0.3

[capacitor_array.main]
unit_side = 12.0
rows      = 8
columns   = 8
ring      = 1
groups    = {cm = 14, cn = 9, ch = 9}
section   = {m = "cm", h = "ch"}
