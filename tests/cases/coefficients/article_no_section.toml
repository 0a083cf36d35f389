# ----------------------------------------------------------------------
# article_no_section.toml  The article's filter, no section array
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "article_no_section"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = 40.0
passband    = 0.2
stopband    = 0.3

[capacitor_array.cmfb]
unit_side = 10.0
rows      = 4
columns   = 4
ring      = 1
groups    = {cc = 4, cs = 4}
