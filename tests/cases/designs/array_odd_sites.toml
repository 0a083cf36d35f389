# ----------------------------------------------------------------------
# array_odd_sites.toml  A 9 by 9 grid, an odd number of sites
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "array_odd_sites"

[capacitor_array.main]
unit_side = 12.0
rows      = 9
columns   = 9
groups    = {cm = 14, cn = 9, ch = 9}

[[test_cell]]
name   = "main_array"
kind   = "capacitor_arrays"
arrays = ["main"]
