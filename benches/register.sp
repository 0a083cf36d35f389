* register.sp  Reset register alone: eight releases of pd in one transient
* sercaplayout.measure.register writes header.spice (the models of one
* process corner and temperature), cells.spice (the netlist that signoff
* gives) and stimulus.spice (the phases and pd) beside this deck, and runs
* it once at every corner and temperature. pd is asserted for 0.7 to 1.7
* periods before each release, and the releases lie five periods apart.

.include header.spice
.include cells.spice
.include stimulus.spice

VDD  vdd 0 {vdd}
XDUT pd phi1 phi1_b phi2 phi2_b q2 rst hold hold_b halt halt_b aux aux_b vdd 0 ota_register

* gate loads: q2 and rst on the summing-node switches, hold on the output
* holds and the control node's switch, halt on the two phase gates, aux
* on the storage switches
Cq2     q2     0 10f
Crst    rst    0 5f
Chold   hold   0 20f
Chold_b hold_b 0 35f
Chalt   halt   0 5f
Chalt_b halt_b 0 5f
Caux    aux    0 5f
Caux_b  aux_b  0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 40u 0 5n
wrdata register.txt v(pd) v(phi1) v(phi2) v(q2)
.endc

.end
