* turnoff.sp  Storage switch turning off against the hold switch turning on
* The register and phase gates of the register bench, with one storage
* switch (ota_switch on aux) and one output hold switch (ota_hold on hold)
* each held at 0.6 V with 10 mV across it, over the first two releases of
* the bench's stimulus. Their currents give the instant at which the
* storage switch stops conducting after aux crosses half VDD, and the
* instant at which the hold switch starts before hold crosses it. Run by
* hand at ss and -40 C at a 1 ns step with header.spice, cells.spice,
* stimulus.spice and register_dut.inc beside it.

.include header.spice
.include cells.spice
.include stimulus.spice
.include register_dut.inc

VDD  vdd 0 {vdd}
Vst_a st_a 0 0.6
Vst_b st_b 0 0.61
Xst   st_a st_b aux aux_b vdd 0 ota_switch
Vho_a ho_a 0 0.6
Vho_b ho_b 0 0.61
Xho   ho_a ho_b hold hold_b vdd 0 ota_hold

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 9u 0 1n
wrdata turnoff.txt v(aux) v(aux_b) v(hold) v(hold_b) i(Vst_a) i(Vho_a)
.endc

.end
