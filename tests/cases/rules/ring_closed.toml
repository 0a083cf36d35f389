# ring_closed.toml  A closed ptap ring on VSS

include = ["ring_a_activ.toml", "ring_a_metal1.toml", "ring_a_vss.toml"]

[[ring]]
name  = "ring_a"
kind  = "ptap"
net   = "VSS"
inner = [0.0, 0.0, 4.0, 3.0]
width = 0.3

[expect]
device_under_array = "n/a (no capacitor array)"
guard_ring_closed  = []
