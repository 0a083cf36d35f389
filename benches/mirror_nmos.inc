* nmos cascode mirror: 10 uA into IN, cascode gates at 0.85 V
VDD  vdd  0 1.2
IIN  vdd  in 10u
VCAS vcas 0 0.85
VOUT out  0 0.6
XDUT in out vcas 0 DUT
.control
let iref  = 10u
let sense = -1
.endc
