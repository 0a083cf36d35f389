# ----------------------------------------------------------------------
# array_section_partial.toml  A section that names m and n but not h
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "array_section_partial"

[capacitor_array.main]
unit_side = 12.0
rows      = 8
columns   = 8
groups    = {cm = 14, cn = 9, ch = 9}
section   = {m = "cm", n = "cn"}

[[test_cell]]
name   = "main_array"
kind   = "capacitor_arrays"
arrays = ["main"]
