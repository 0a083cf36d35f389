# ring_touched.toml  A closed ring with straps and Activ touching it from both sides

include = ["ring_a_activ.toml", "ring_a_metal1.toml", "ring_a_vss.toml"]

[layers]
Activ  = [[1.0, -1.0, 3.0, -0.3], [1.0, 0.0, 1.5, 0.5]]
Metal1 = [[1.8, 0.0, 2.2, 1.0], [3.5, -1.0, 3.7, 0.5]]
pSD    = [[0.8, -1.2, 3.2, -0.5]]

[[ring]]
name  = "ring_a"
kind  = "ptap"
net   = "VSS"
inner = [0.0, 0.0, 4.0, 3.0]
width = 0.3

[expect]
device_under_array = "n/a (no capacitor array)"
guard_ring_closed  = []
