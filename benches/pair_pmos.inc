* pmos pair: 20 uA tail from VDD, gates at 0.4 V, drains at 0.2 V
VDD   vdd 0  1.2
ITAIL vdd s  20u
VGB   gb  0  0.4
VDIFF ga  gb 0
VDA   da  0  0.2
VDB   db  0  0.2
XDUT  da db ga gb s vdd DUT
.control
let sense = 1
.endc
