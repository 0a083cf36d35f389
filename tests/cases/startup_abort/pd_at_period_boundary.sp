* pd_at_period_boundary.sp  Section at ss with pd asserted at 7.000 us
* Case low of the startup bench of commit 6fef552 (inputs 50 mV below
* VCMO, pd released at 2 us), with pd asserted again at 7.000 us, in the
* gap between phi2 and phi1, while the section runs, and the run cut at
* 9 us. A review run of such a copy stopped with "timestep too small" on
* pd_b at ss. The test writes corner.inc with the models of ss and
* dut.spice with the section's netlist, and the run must finish.

.include corner.inc
.include dut.spice
.param vdd=1.2 vcm=0.55 release=2u

VDD  vdd  0 {vdd}
VCMI vcmi 0 0.4
VCMO vcmo 0 0.6
Vp1  phi1   0 pulse(0 {vdd} 10n 1n 1n 478n 1u)
Vp1b phi1_b 0 pulse({vdd} 0 10n 1n 1n 478n 1u)
Vp2  phi2   0 pulse(0 {vdd} 510n 1n 1n 478n 1u)
Vp2b phi2_b 0 pulse({vdd} 0 510n 1n 1n 478n 1u)
Vpd  pd   0 pwl(0 {vdd} {release} {vdd} {release+1n} 0 7u 0 7.001u {vdd})
Vinp inp  0 {vcm}
Vinn inn  0 {vcm}
XDUT vdd 0 inp inn outp outn vcmi vcmo phi1 phi1_b phi2 phi2_b pd allpass_section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 9u 0 5n
wrdata pd_boundary.txt v(pd) v(xdut.xota.pd_b) v(xdut.xota.q2)
.endc

.end
