* register.sp  Reset register and phase gates: 24 releases of pd in one transient
* sercaplayout.measure.register writes header.spice (the models of one
* process corner and temperature), cells.spice (the netlist that signoff
* gives) and stimulus.spice (the phases and pd) beside this deck, copies
* register_dut.inc, and runs it once at every corner and temperature. pd
* is asserted for 0.7 to 1.7 periods before each release, and the
* releases lie four periods apart. The record is written with twelve
* digits, because steps of a few femtoseconds at a phase edge repeat a
* time stamp at the default eight.

.include header.spice
.include cells.spice
.include stimulus.spice
.include register_dut.inc

VDD  vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1n 97u 0 5n
wrdata register.txt v(pd) v(phi1) v(phi2) v(q2) v(hold) v(halt) v(aux)
.endc

.end
