# two_gates_under_array.toml  Two devices under one array, the upper one drawn first

include = ["array.toml"]

[layers]
Activ   = [[10.5, 11.0, 11.5, 13.0], [4.5, 2.0, 5.5, 3.0]]
GatPoly = [[10.3, 11.9, 11.7, 12.1], [4.9, 1.8, 5.1, 3.2]]

[expect]
device_under_array = [
    "gate [4.900, 2.000, 5.100, 3.000] under array [0.000, 0.000, 16.000, 16.000]",
    "gate [10.500, 11.900, 11.500, 12.100] under array [0.000, 0.000, 16.000, 16.000]",
    "diffusion [4.500, 2.000, 5.500, 3.000] under array [0.000, 0.000, 16.000, 16.000]",
    "diffusion [10.500, 11.000, 11.500, 13.000] under array [0.000, 0.000, 16.000, 16.000]",
]
guard_ring_closed = "n/a (no ring declared)"
