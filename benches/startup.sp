* startup.sp  Start-up after power-down over the input common-mode range
* The operating point is taken with pd asserted, so the bias starts off,
* and pd is released after 2 us. Case low holds both inputs 50 mV below
* VCMO, and pd falls early in a period, before phi1. Case held applies a
* 0.2 V differential input 50 mV above VCMO at 1.5 us, during power-down,
* and pd falls just after phi1 ends, which delays the register's release
* by one period. In both, the input steps by 0.2 V at 10.5 us, its first
* change 8.5 and 8.0 us after the two releases. The CMFB capacitors are as
* drawn; startup_cmfb.sp runs the same cases at half and a quarter size.

.param vheld=0 vcm=0.55 release=2u
VDD  vdd  0 {vdd}
VCMI vcmi 0 0.4
VCMO vcmo 0 0.6
Vp1  phi1   0 pulse(0 {vdd} 10n 1n 1n 478n 1u)
Vp1b phi1_b 0 pulse({vdd} 0 10n 1n 1n 478n 1u)
Vp2  phi2   0 pulse(0 {vdd} 510n 1n 1n 478n 1u)
Vp2b phi2_b 0 pulse({vdd} 0 510n 1n 1n 478n 1u)
Vpd  pd   0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
Vinp inp  0 pwl(0 {vcm} 1.5u {vcm} 1.501u {vcm+vheld/2} 10.5u {vcm+vheld/2} 10.501u {vcm+0.1+vheld/2})
Vinn inn  0 pwl(0 {vcm} 1.5u {vcm} 1.501u {vcm-vheld/2} 10.5u {vcm-vheld/2} 10.501u {vcm-0.1-vheld/2})
XDUT vdd 0 inp inn outp outn vcmi vcmo phi1 phi1_b phi2 phi2_b pd allpass_section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* inputs 50 mV below VCMO, pd falling before phi1
tran 2n 27u 0 5n
wrdata startup_low_full.txt v(outp) v(outn) v(inp) v(inn) v(pd)

* 0.2 V held 50 mV above VCMO, pd falling 5 ns after phi1
alterparam vheld=0.2
alterparam vcm=0.65
alterparam release=2.495u
reset
tran 2n 27u 0 5n
wrdata startup_held_full.txt v(outp) v(outn) v(inp) v(inn) v(pd)
.endc

.end
