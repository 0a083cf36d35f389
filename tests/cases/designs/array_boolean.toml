# ----------------------------------------------------------------------
# array_boolean.toml  A unit count written as a boolean
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "array_boolean"

[capacitor_array.main]
unit_side = 12.0
rows      = 8
columns   = 8
groups    = {cm = 14, cn = true, ch = 9}

[[test_cell]]
name   = "main_array"
kind   = "capacitor_arrays"
arrays = ["main"]
