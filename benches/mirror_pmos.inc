* pmos cascode mirror: 10 uA out of IN, cascode gates at 0.35 V
VDD  vdd  0 1.2
IIN  in   0 10u
VCAS vcas 0 0.35
VOUT out  0 0.6
XDUT in out vcas vdd DUT
.control
let iref  = 10u
let sense = 1
.endc
