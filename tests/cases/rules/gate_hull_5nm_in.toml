# gate_hull_5nm_in.toml  Gate and diffusion one 5 nm step inside the hull's right edge

include = ["array.toml"]

[layers]
Activ   = [[15.995, 6.0, 17.0, 7.0]]
GatPoly = [[15.995, 5.8, 16.125, 7.2]]

[expect]
device_under_array = [
    "gate [15.995, 6.000, 16.125, 7.000] under array [0.000, 0.000, 16.000, 16.000]",
    "diffusion [15.995, 6.000, 17.000, 7.000] under array [0.000, 0.000, 16.000, 16.000]",
]
guard_ring_closed = "n/a (no ring declared)"
