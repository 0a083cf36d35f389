# gate_in_child.toml  The device of gate_under_array drawn in a placed child cell

include = ["array.toml"]

[child]
origin = [5.0, 6.0]

[child.layers]
Activ   = [[0.5, 1.0, 3.5, 2.0]]
GatPoly = [[1.9, 0.5, 2.1, 2.5]]

[expect]
device_under_array = [
    "gate [6.900, 7.000, 7.100, 8.000] under array [0.000, 0.000, 16.000, 16.000]",
    "diffusion [5.500, 7.000, 8.500, 8.000] under array [0.000, 0.000, 16.000, 16.000]",
]
guard_ring_closed = "n/a (no ring declared)"
