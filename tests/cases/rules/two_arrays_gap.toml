# two_arrays_gap.toml  Two arrays 6 um apart, a device in the space between them

include = ["array.toml"]

[layers]
MIM     = [[22.0, 0.0, 26.0, 4.0], [22.0, 6.0, 26.0, 10.0]]
Activ   = [[18.0, 4.0, 20.0, 5.0]]
GatPoly = [[18.9, 3.8, 19.1, 5.2]]

[expect]
hulls = [[0.0, 0.0, 16.0, 16.0], [22.0, 0.0, 26.0, 10.0]]
device_under_array = []
guard_ring_closed  = "n/a (no ring declared)"
