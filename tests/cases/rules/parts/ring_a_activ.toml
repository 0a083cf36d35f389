# ring_a_activ.toml  Closed Activ loop around inner box [0, 0, 4, 3], width 0.3 um

[layers]
Activ = [
    [-0.3, -0.3, 4.3, 0.0],
    [-0.3,  3.0, 4.3, 3.3],
    [-0.3,  0.0, 0.0, 3.0],
    [ 4.0,  0.0, 4.3, 3.0],
]
