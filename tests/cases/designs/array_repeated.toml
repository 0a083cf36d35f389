# ----------------------------------------------------------------------
# array_repeated.toml  One array named twice in a test cell
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "array_repeated"

[capacitor_array.main]
unit_side = 10.0
rows      = 4
columns   = 4
groups    = {cc = 4, cs = 4}

[[test_cell]]
name   = "main_array"
kind   = "capacitor_arrays"
arrays = ["main", "main"]
