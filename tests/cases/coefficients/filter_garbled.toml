# ----------------------------------------------------------------------
# filter_garbled.toml  A design file that is not valid TOML
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_garbled"

[filter
kind   = "elliptic
order  = 5
