# gate_under_array.toml  A MOS device in the middle of an array

include = ["array.toml"]

[layers]
Activ   = [[5.5, 7.0, 8.5, 8.0]]
GatPoly = [[6.9, 6.5, 7.1, 8.5]]

[expect]
device_under_array = [
    "gate [6.900, 7.000, 7.100, 8.000] under array [0.000, 0.000, 16.000, 16.000]",
    "diffusion [5.500, 7.000, 8.500, 8.000] under array [0.000, 0.000, 16.000, 16.000]",
]
guard_ring_closed = "n/a (no ring declared)"
