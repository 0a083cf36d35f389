# ring_label_no_via.toml  The VSS label on a Metal2 strap over the ring without a Via1

include = ["ring_a_activ.toml", "ring_a_metal1.toml"]

[layers]
pSD    = [[-0.5, -0.5, 4.5, 3.5]]
Metal2 = [[1.5, -2.0, 2.5, 0.0]]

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
guard_ring_closed  = ["guard ring ring_a carries no label, declared VSS"]
