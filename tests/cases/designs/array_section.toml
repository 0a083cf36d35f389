# ----------------------------------------------------------------------
# array_section.toml  A section role that names no group
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "array_section"

[capacitor_array.main]
unit_side = 12.0
rows      = 8
columns   = 8
groups    = {cm = 14, cn = 9, ch = 9}
section   = {m = "cm", n = "cx", h = "ch"}

[[test_cell]]
name   = "main_array"
kind   = "capacitor_arrays"
arrays = ["main"]
