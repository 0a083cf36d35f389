# resistor_polyres.toml  A poly resistor body under PolyRes across the array

include = ["array.toml"]

[layers]
GatPoly = [[4.5, 1.0, 5.5, 10.0]]
PolyRes = [[4.3, 0.8, 5.7, 10.2]]

[expect]
device_under_array = [
    "resistor [4.500, 1.000, 5.500, 10.000] under array [0.000, 0.000, 16.000, 16.000]",
]
guard_ring_closed = "n/a (no ring declared)"
