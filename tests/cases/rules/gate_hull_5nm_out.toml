# gate_hull_5nm_out.toml  The device of gate_hull_5nm_in one 5 nm step outside the hull

include = ["array.toml"]

[layers]
Activ   = [[16.005, 6.0, 17.0, 7.0]]
GatPoly = [[16.005, 5.8, 16.135, 7.2]]

[expect]
device_under_array = []
guard_ring_closed  = "n/a (no ring declared)"
