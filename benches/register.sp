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
XDUT pd pd_b phi1 phi1_b phi2 phi2_b q2 rst vdd 0 ota_register

* pd inverter of the bias at the design's logic size, with the gate load
* of the bias pulls and the phase gates on pd_b
XMpd_n pd_b pd 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd_p pd_b pd vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
Cpd_b  pd_b 0 20f

* gate load of the reset switches
Cq2  q2  0 40f
Crst rst 0 25f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 40u 0 5n
wrdata register.txt v(pd) v(phi1) v(phi2) v(q2)
.endc

.end
