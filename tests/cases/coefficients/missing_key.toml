# ----------------------------------------------------------------------
# missing_key.toml  Printed coefficients without alpha2_lower
# ----------------------------------------------------------------------

a            = 0.3578
alpha1_upper = 0.5221
alpha2_upper = 0.1165
alpha1_lower = 0.6456
