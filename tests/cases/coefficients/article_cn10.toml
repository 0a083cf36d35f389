# ----------------------------------------------------------------------
# article_cn10.toml  The article's filter, cn one unit over
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "article_cn10"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = 40.0
passband    = 0.2
stopband    = 0.3

[capacitor_array.main]
unit_side = 12.0
rows      = 10
columns   = 8
ring      = 1
groups    = {cm = 14, cn = 10, ch = 9}
section   = {m = "cm", n = "cn", h = "ch"}
