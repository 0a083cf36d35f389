# ----------------------------------------------------------------------
# unknown_kind.toml  A test cell of a kind that cells.py lacks
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "unknown_kind"

[[test_cell]]
name = "ladder"
kind = "resistor_ladder"
