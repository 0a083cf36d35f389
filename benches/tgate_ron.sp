* tgate_ron.sp  transmission gate on-resistance against signal level
* The runner (sercaplayout.characterise) writes corner.inc with the model
* corner and dut.spice with the netlist under test, whose top subcircuit is
* called through the parameter-free name DUT.

.include corner.inc
.include dut.spice

.param supply = 1.2
.param probe  = 5m

VDD    vdd   0    {supply}
VSS    vss   0    0
VPHI   phi   0    {supply}
VPHIB  phi_b 0    0
VLEVEL b     0    0.6
VPROBE a     b    {probe}
XDUT   a b phi phi_b vdd vss DUT

.option reltol=1e-5

.control
set num_threads=1
dc VLEVEL 0.05 1.15 0.01
let ron = 5m / (-i(VPROBE))
meas dc ron_at_0v4 find ron at=0.4
meas dc ron_at_0v6 find ron at=0.6
meas dc ron_at_0v9 find ron at=0.9
meas dc ron_max max ron from=0.1 to=1.1
.endc

.end
