# resistor_res.toml  A poly line whose RES-marked part reaches 2 um under the hull

include = ["array.toml"]

[layers]
GatPoly = [[14.0, 5.0, 24.0, 5.5]]
RES     = [[13.8, 4.8, 18.0, 5.7]]

[expect]
device_under_array = [
    "resistor [14.000, 5.000, 18.000, 5.500] under array [0.000, 0.000, 16.000, 16.000]",
]
guard_ring_closed = "n/a (no ring declared)"
