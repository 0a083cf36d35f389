# ----------------------------------------------------------------------
# garbled.toml  A design file that is not valid TOML
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2
name = allpass

[[test_cell
name = "nmos_ring"
