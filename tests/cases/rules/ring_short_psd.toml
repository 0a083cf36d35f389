# ring_short_psd.toml  A ptap ring whose pSD stops short of its top side

include = ["ring_a_activ.toml", "ring_a_metal1.toml"]

[layers]
pSD = [[-0.5, -0.5, 4.5, 3.2]]

[[label]]
layer = "Metal1"
text  = "VSS"
at    = [2.0, -0.15]

[[ring]]
name  = "ring_a"
kind  = "ptap"
net   = "VSS"
inner = [0.0, 0.0, 4.0, 3.0]
width = 0.3

[expect]
device_under_array = "n/a (no capacitor array)"
guard_ring_closed  = ["guard ring ring_a is not a ptap: its Activ is not all inside pSD"]
