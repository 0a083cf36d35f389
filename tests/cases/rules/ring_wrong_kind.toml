# ring_wrong_kind.toml  A ring drawn as a ptap in pSD and declared an ntap

include = ["ring_a_activ.toml", "ring_a_metal1.toml", "ring_a_vss.toml"]

[[ring]]
name  = "ring_a"
kind  = "ntap"
net   = "VSS"
inner = [0.0, 0.0, 4.0, 3.0]
width = 0.3

[expect]
device_under_array = "n/a (no capacitor array)"
guard_ring_closed  = [
    "guard ring ring_a is not an ntap: its Activ is not all inside NWell",
    "guard ring ring_a is not an ntap: its Activ overlaps pSD",
]
