* startup_cmfb.sp  Start-up with the CMFB capacitors at half and quarter size
* These are the cases of startup.sp with the CMFB unit side scaled by
* 1/sqrt(2) (half the capacitance) and by 1/2. The operating point is taken
* with pd asserted, and pd is released after 2 us. Case low holds both
* inputs 50 mV below VCMO, and pd falls early in a period, before phi1.
* Case held applies a 0.2 V differential input 50 mV above VCMO at 1.5 us,
* during power-down, and pd falls just after phi1 ends. In both, the input
* steps by 0.2 V at 10.5 us, 8.5 and 8.0 us after the two releases. It is
* run by hand with signoff sim; no row uses it.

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

* half the CMFB capacitance
alterparam ota cmfb_scale=0.7071
reset
tran 2n 27u 0 5n
wrdata startup_low_half.txt v(outp) v(outn) v(inp) v(inn) v(pd)
alterparam vheld=0.2
alterparam vcm=0.65
alterparam release=2.495u
reset
tran 2n 27u 0 5n
wrdata startup_held_half.txt v(outp) v(outn) v(inp) v(inn) v(pd)

* a quarter of the CMFB capacitance
alterparam ota cmfb_scale=0.5
alterparam vheld=0
alterparam vcm=0.55
alterparam release=2u
reset
tran 2n 27u 0 5n
wrdata startup_low_quarter.txt v(outp) v(outn) v(inp) v(inn) v(pd)
alterparam vheld=0.2
alterparam vcm=0.65
alterparam release=2.495u
reset
tran 2n 27u 0 5n
wrdata startup_held_quarter.txt v(outp) v(outn) v(inp) v(inn) v(pd)
.endc

.end
