* nmos pair: 20 uA tail to ground, gates at 0.7 V, drains at 0.9 V
ITAIL s   0  20u
VGB   gb  0  0.7
VDIFF ga  gb 0
VDA   da  0  0.9
VDB   db  0  0.9
XDUT  da db ga gb s 0 DUT
.control
let sense = -1
.endc
