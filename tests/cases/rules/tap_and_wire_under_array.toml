# tap_and_wire_under_array.toml  A tap Activ and an unmarked poly wire under the array

include = ["array.toml"]

[layers]
Activ   = [[4.5, 4.5, 5.5, 5.5]]
GatPoly = [[10.5, 1.0, 11.0, 14.0]]
Cont    = [[4.92, 4.92, 5.08, 5.08]]

[expect]
device_under_array = []
guard_ring_closed  = "n/a (no ring declared)"
