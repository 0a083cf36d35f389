# ring_gap_activ.toml  A 5 nm gap in the top side of the Activ loop only

include = ["ring_a_metal1.toml", "ring_a_vss.toml"]

[layers]
Activ = [
    [-0.3, -0.3, 4.3, 0.0],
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
