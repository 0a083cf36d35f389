# diffusion_under_array.toml  Gate below the array, its drain reaching 0.5 um under the hull

include = ["array.toml"]

[layers]
Activ   = [[6.0, -2.0, 7.0, 0.5]]
GatPoly = [[5.8, -1.5, 7.2, -1.3]]

[expect]
device_under_array = [
    "diffusion [6.000, -2.000, 7.000, 0.500] under array [0.000, 0.000, 16.000, 16.000]",
]
guard_ring_closed = "n/a (no ring declared)"
