# ring_a_vss.toml  pSD over ring_a and a VSS label on its Metal1

[layers]
pSD = [[-0.5, -0.5, 4.5, 3.5]]

[[label]]
layer = "Metal1"
text  = "VSS"
at    = [2.0, -0.15]
