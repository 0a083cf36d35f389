# ----------------------------------------------------------------------
# filter_not_table.toml  A filter given as a word, not a table
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_not_table"

filter = "elliptic"
