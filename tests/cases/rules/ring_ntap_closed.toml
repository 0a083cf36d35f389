# ring_ntap_closed.toml  A closed ntap ring in NWell on VDD

include = ["ring_a_activ.toml", "ring_a_metal1.toml"]

[layers]
NWell = [[-0.6, -0.6, 4.6, 3.6]]

[[label]]
layer = "Metal1"
text  = "VDD"
at    = [2.0, 3.15]

[[ring]]
name  = "ring_n"
kind  = "ntap"
net   = "VDD"
inner = [0.0, 0.0, 4.0, 3.0]
width = 0.3

[expect]
device_under_array = "n/a (no capacitor array)"
guard_ring_closed  = []
