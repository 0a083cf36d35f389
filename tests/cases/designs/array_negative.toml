# ----------------------------------------------------------------------
# array_negative.toml  A capacitor group of negative units
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "array_negative"

[capacitor_array.main]
unit_side = 12.0
rows      = 8
columns   = 8
groups    = {cm = 14, cn = -9, ch = 9}

[[test_cell]]
name   = "main_array"
kind   = "capacitor_arrays"
arrays = ["main"]
