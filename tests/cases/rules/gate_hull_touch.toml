# gate_hull_touch.toml  Gate and diffusion abutting the hull's right edge, no shared area

include = ["array.toml"]

[layers]
Activ   = [[16.0, 6.0, 17.0, 7.0]]
GatPoly = [[16.0, 5.8, 16.13, 7.2]]

[expect]
device_under_array = []
guard_ring_closed  = "n/a (no ring declared)"
