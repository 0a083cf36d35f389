# ----------------------------------------------------------------------
# array_unroutable.toml  Four groups where a 10 um unit holds three lines
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "array_unroutable"

[capacitor_array.main]
unit_side = 10.0
rows      = 4
columns   = 4
groups    = {ca = 2, cb = 2, cc = 2, cd = 2}

[[test_cell]]
name   = "main_array"
kind   = "capacitor_arrays"
arrays = ["main"]
