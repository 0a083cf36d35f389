# ----------------------------------------------------------------------
# array_unknown_key.toml  An array table with an unknown pitch key
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "array_unknown_key"

[capacitor_array.main]
unit_side = 12.0
rows      = 8
columns   = 8
groups    = {cm = 14, cn = 9, ch = 9}
pitch     = 14.0

[[test_cell]]
name   = "main_array"
kind   = "capacitor_arrays"
arrays = ["main"]
