# ----------------------------------------------------------------------
# filter_stopband_early.toml  A stopband edge before the lowpass reaches 40 dB
# ----------------------------------------------------------------------

kit  = "ihp-sg13g2"
name = "filter_stopband_early"

[filter]
kind        = "elliptic"
order       = 5
ripple      = 0.1
attenuation = 40.0
passband    = 0.2
stopband    = 0.274
