# ----------------------------------------------------------------------
# article_18_28.toml  The article's filter, section 18 over 28
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "article_18_28"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = 40.0
passband    = 0.2
stopband    = 0.3

[capacitor_array.main]
unit_side = 12.0
rows      = 12
columns   = 10
ring      = 1
groups    = {cm = 28, cn = 18, ch = 9}
section   = {m = "cm", n = "cn", h = "ch"}
