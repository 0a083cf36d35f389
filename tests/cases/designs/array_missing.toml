# ----------------------------------------------------------------------
# array_missing.toml  A test cell naming an array that is absent
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "array_missing"

[capacitor_array.main]
unit_side = 12.0
rows      = 8
columns   = 8
groups    = {cm = 14, cn = 9, ch = 9}

[[test_cell]]
name   = "main_array"
kind   = "capacitor_arrays"
arrays = ["mian"]
