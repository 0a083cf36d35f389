# ----------------------------------------------------------------------
# array_shared_group.toml  Two arrays of one cell sharing a group name
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "array_shared_group"

[capacitor_array.upper]
unit_side = 12.0
rows      = 4
columns   = 4
groups    = {ca = 4, cb = 4}

[capacitor_array.lower]
unit_side = 10.0
rows      = 4
columns   = 4
groups    = {ca = 4, cc = 4}

[[test_cell]]
name   = "main_array"
kind   = "capacitor_arrays"
arrays = ["upper", "lower"]
