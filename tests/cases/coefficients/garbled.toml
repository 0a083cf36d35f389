# ----------------------------------------------------------------------
# garbled.toml  A printed-coefficient file that is not valid TOML
# ----------------------------------------------------------------------

a            = 0.3578
alpha1_upper = 0,5221
alpha2_upper = 0.1165
alpha1_lower = 0.6456
alpha2_lower = "0.3960
