# ----------------------------------------------------------------------
# array_section_string.toml  A section given as a string, not a table
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "array_section_string"

[capacitor_array.main]
unit_side = 12.0
rows      = 8
columns   = 8
groups    = {cm = 14, cn = 9, ch = 9}
section   = "cm"

[[test_cell]]
name   = "main_array"
kind   = "capacitor_arrays"
arrays = ["main"]
