# arrays_3um_apart.toml  A column of units exactly 3 um right of the array: two arrays

include = ["array.toml"]

[layers]
MIM = [[19.0, 0.0, 23.0, 4.0]]

[expect]
hulls = [[0.0, 0.0, 16.0, 16.0], [19.0, 0.0, 23.0, 4.0]]
device_under_array = []
guard_ring_closed  = "n/a (no ring declared)"
