# ----------------------------------------------------------------------
# filter_missing.toml  A design without a filter
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_missing"
