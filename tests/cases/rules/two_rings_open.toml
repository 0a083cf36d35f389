# two_rings_open.toml  Two open rings, ring_b declared and drawn first

include = ["ring_a_vss.toml"]

[layers]
pSD = [[9.5, -0.5, 14.5, 3.5]]
Activ = [
    [ 9.7, -0.3, 14.3, 0.0], [ 9.7, 3.0, 14.3, 3.3], [ 9.7, 0.0, 10.0, 3.0], [14.0, 0.0, 14.3, 3.0],
    [-0.3, -0.3, 4.3, 0.0],  [-0.3, 3.0, 4.3, 3.3],  [-0.3, 0.0, 0.0, 1.495], [-0.3, 1.5, 0.0, 3.0],
    [ 4.0,  0.0, 4.3, 3.0],
]
Metal1 = [
    [ 9.7, -0.3, 14.3, 0.0], [ 9.7, 3.0, 14.3, 3.3], [ 9.7, 0.0, 10.0, 3.0], [14.0, 0.0, 14.3, 1.495],
    [14.0, 1.5, 14.3, 3.0],
    [-0.3, -0.3, 4.3, 0.0],  [-0.3, 3.0, 4.3, 3.3],  [-0.3, 0.0, 0.0, 3.0],  [ 4.0, 0.0, 4.3, 3.0],
]

[[label]]
layer = "Metal1"
text  = "VSS"
at    = [12.0, -0.15]

[[ring]]
name  = "ring_b"
kind  = "ptap"
net   = "VSS"
inner = [10.0, 0.0, 14.0, 3.0]
width = 0.3

[[ring]]
name  = "ring_a"
kind  = "ptap"
net   = "VSS"
inner = [0.0, 0.0, 4.0, 3.0]
width = 0.3

[expect]
device_under_array = "n/a (no capacitor array)"
guard_ring_closed  = ["guard ring ring_a is open in Activ", "guard ring ring_b is open in Metal1"]
