# ring_a_metal1.toml  Closed Metal1 loop around inner box [0, 0, 4, 3], width 0.3 um

[layers]
Metal1 = [
    [-0.3, -0.3, 4.3, 0.0],
    [-0.3,  3.0, 4.3, 3.3],
    [-0.3,  0.0, 0.0, 3.0],
    [ 4.0,  0.0, 4.3, 3.0],
]
