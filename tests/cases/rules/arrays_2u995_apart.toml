# arrays_2u995_apart.toml  A unit 2.995 um right of the array: one array

include = ["array.toml"]

[layers]
MIM = [[18.995, 0.0, 22.995, 4.0]]

[expect]
hulls = [[0.0, 0.0, 22.995, 16.0]]
device_under_array = []
guard_ring_closed  = "n/a (no ring declared)"
