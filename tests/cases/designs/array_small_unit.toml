# ----------------------------------------------------------------------
# array_small_unit.toml  A 4 um unit that the cmim check refuses
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "array_small_unit"

[capacitor_array.main]
unit_side = 4.0
rows      = 8
columns   = 8
groups    = {cm = 14, cn = 9, ch = 9}

[[test_cell]]
name   = "main_array"
kind   = "capacitor_arrays"
arrays = ["main"]
