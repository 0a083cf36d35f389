# ----------------------------------------------------------------------
# article_9_14.toml  The article's filter and section, 9 over 14
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "article_9_14"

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
section   = {m = "cm", n = "cn", h = "ch"}

[capacitor_array.cmfb]
unit_side = 10.0
rows      = 4
columns   = 4
ring      = 1
groups    = {cc = 4, cs = 4}
