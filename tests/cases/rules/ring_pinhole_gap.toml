# ring_pinhole_gap.toml  An Activ loop with a hole in its bottom side and a 5 nm gap in its top side

include = ["ring_a_metal1.toml", "ring_a_vss.toml"]

[layers]
Activ = [
    [-0.3, -0.3, 4.3, -0.2],
    [-0.3, -0.1, 4.3, 0.0],
    [-0.3, -0.2, 1.9, -0.1],
    [ 2.1, -0.2, 4.3, -0.1],
    [-0.3,  3.0, 1.995, 3.3],
    [ 2.0,  3.0, 4.3, 3.3],
    [-0.3,  0.0, 0.0, 3.0],
    [ 4.0,  0.0, 4.3, 3.0],
]

[[ring]]
name  = "ring_a"
kind  = "ptap"
net   = "VSS"
inner = [0.0, 0.0, 4.0, 3.0]
width = 0.3

[expect]
device_under_array = "n/a (no capacitor array)"
guard_ring_closed  = ["guard ring ring_a is open in Activ"]
