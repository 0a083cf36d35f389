# ----------------------------------------------------------------------
# article_no_filter.toml  The article's section without a filter
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "article_no_filter"

[capacitor_array.main]
unit_side = 12.0
rows      = 8
columns   = 8
ring      = 1
groups    = {cm = 14, cn = 9, ch = 9}
section   = {m = "cm", n = "cn", h = "ch"}
