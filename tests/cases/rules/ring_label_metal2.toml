# ring_label_metal2.toml  The VSS label on a Metal2 strap tied to the ring by Via1

include = ["ring_a_activ.toml", "ring_a_metal1.toml"]

[layers]
pSD    = [[-0.5, -0.5, 4.5, 3.5]]
Metal2 = [[1.5, -2.0, 2.5, 0.0]]
Via1   = [[1.905, -0.245, 2.095, -0.055]]

[[label]]
layer = "Metal2"
text  = "VSS"
at    = [2.0, -1.5]

[[ring]]
name  = "ring_a"
kind  = "ptap"
net   = "VSS"
inner = [0.0, 0.0, 4.0, 3.0]
width = 0.3

[expect]
device_under_array = "n/a (no capacitor array)"
guard_ring_closed  = []
