* review.sp  Register stimulus of the skew review: 16 releases, 5-period segments
* The releases lie one sixteenth of a period apart from 0.01 of it, with
* phi1_b and phi2_b 1 ns early, not skewed and 1 ns late in turn, as the
* review ran them on the register bench. Before the register made its own
* complements, this stimulus stopped ngspice at a 5 ns step at tt and
* 27 C (on X1's storage node at 47.509 us) and at tt and -40 C (on the
* register's pd complement at 46.573 us). The test writes header.spice,
* cells.spice and stimulus.spice beside this deck, copies the bench's
* register_dut.inc and sets the maximum step; every run must finish.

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
tran 1n 81u 0 5n
wrdata register.txt v(pd) v(phi1) v(phi2) v(q2) v(hold) v(halt) v(aux)
.endc

.end
