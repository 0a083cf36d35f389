# ring_label_via_activ.toml  The VSS label on a Metal1 island tied to the ring through Cont and Activ

include = ["ring_a_activ.toml", "ring_a_metal1.toml"]

[layers]
pSD    = [[-0.5, -0.5, 4.5, 3.5]]
Metal1 = [[1.8, -1.5, 2.2, -0.5]]
Activ  = [[1.9, -0.7, 2.1, -0.3]]
Cont   = [[1.92, -0.68, 2.08, -0.52], [1.92, -0.23, 2.08, -0.07]]

[[label]]
layer = "Metal1"
text  = "VSS"
at    = [2.0, -1.0]

[[ring]]
name  = "ring_a"
kind  = "ptap"
net   = "VSS"
inner = [0.0, 0.0, 4.0, 3.0]
width = 0.3

[expect]
device_under_array = "n/a (no capacitor array)"
guard_ring_closed  = []
