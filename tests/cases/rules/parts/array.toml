# array.toml  Three by three MIM units, side 4 um, pitch 6 um
# The hull is [0, 0, 16, 16]; the outer eight units stand for the dummy ring.

[layers]
MIM = [
    [0.0,  0.0,  4.0,  4.0], [6.0,  0.0, 10.0,  4.0], [12.0,  0.0, 16.0,  4.0],
    [0.0,  6.0,  4.0, 10.0], [6.0,  6.0, 10.0, 10.0], [12.0,  6.0, 16.0, 10.0],
    [0.0, 12.0,  4.0, 16.0], [6.0, 12.0, 10.0, 16.0], [12.0, 12.0, 16.0, 16.0],
]
