# ----------------------------------------------------------------------
# array_boolean_rows.toml  A row count written as a boolean
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "array_boolean_rows"

[capacitor_array.main]
unit_side = 12.0
rows      = true
columns   = 8
groups    = {cm = 14, cn = 9, ch = 9}

[[test_cell]]
name   = "main_array"
kind   = "capacitor_arrays"
arrays = ["main"]
