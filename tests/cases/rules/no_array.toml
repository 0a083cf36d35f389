# no_array.toml  A device and no MIM

[layers]
Activ   = [[0.0, 0.0, 2.0, 1.0]]
GatPoly = [[0.9, -0.2, 1.1, 1.2]]

[expect]
hulls = []
device_under_array = "n/a (no capacitor array)"
guard_ring_closed  = "n/a (no ring declared)"
