# ----------------------------------------------------------------------
# array_too_many.toml  Groups of 66 units in an 8 by 8 grid
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "array_too_many"

[capacitor_array.main]
unit_side = 12.0
rows      = 8
columns   = 8
groups    = {cm = 14, cn = 9, ch = 10}

[[test_cell]]
name   = "main_array"
kind   = "capacitor_arrays"
arrays = ["main"]
