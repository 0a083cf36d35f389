* startup_cmfb.sp  Start-up with the CMFB capacitors at half and quarter size
* These are the cases of startup.sp with the CMFB unit side scaled by
* 1/sqrt(2) (half the capacitance) and by 1/2. Case low is the duty cycle:
* pd falls at 2 us, the section runs with a 0.2 V input held at VCMO, pd
* is asserted at 7.000 us for 3 us while both inputs move to 50 mV below
* VCMO, and pd falls again at 10 us. Case held applies a 0.2 V
* differential input 50 mV above VCMO at 1.5 us, during power-down, and pd
* falls just after phi1 ends. In both, the input steps by 0.2 V 8.5 and
* 8.005 us after the last release. It is run by hand with signoff sim; no
* row uses it.

.param vcm0=0.6 vheld0=0.2 vcm=0.55 vheld=0 move=8.5u release=2u cycled=1 asserted=7u again=10u change=18.5u
VDD  vdd  0 {vdd}
VCMI vcmi 0 0.4
VCMO vcmo 0 0.6
Vp1  phi1   0 pulse(0 {vdd} 10n 1n 1n 478n 1u)
Vp1b phi1_b 0 pulse({vdd} 0 10n 1n 1n 478n 1u)
Vp2  phi2   0 pulse(0 {vdd} 510n 1n 1n 478n 1u)
Vp2b phi2_b 0 pulse({vdd} 0 510n 1n 1n 478n 1u)
Vpd  pd   0 pwl(0 {vdd} {release} {vdd} {release+1n} 0 {asserted} 0 {asserted+1n} {vdd*cycled} {again} {vdd*cycled} {again+1n} 0)
Vinp inp  0 pwl(0 {vcm0} 1.5u {vcm0} 1.501u {vcm0+vheld0/2} {move} {vcm0+vheld0/2} {move+1n} {vcm+vheld/2} {change} {vcm+vheld/2} {change+1n} {vcm+0.1+vheld/2})
Vinn inn  0 pwl(0 {vcm0} 1.5u {vcm0} 1.501u {vcm0-vheld0/2} {move} {vcm0-vheld0/2} {move+1n} {vcm-vheld/2} {change} {vcm-vheld/2} {change+1n} {vcm-0.1-vheld/2})
XDUT vdd 0 inp inn outp outn vcmi vcmo phi1 phi1_b phi2 phi2_b pd allpass_section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* half the CMFB capacitance
alterparam ota cmfb_scale=0.7071
reset
tran 2n 35u 0 5n
wrdata startup_low_half.txt v(outp) v(outn) v(inp) v(inn) v(pd)
alterparam vcm0=0.65
alterparam vcm=0.65
alterparam vheld=0.2
alterparam release=2.495u
alterparam cycled=0
alterparam change=10.5u
reset
tran 2n 27u 0 5n
wrdata startup_held_half.txt v(outp) v(outn) v(inp) v(inn) v(pd)

* a quarter of the CMFB capacitance
alterparam ota cmfb_scale=0.5
alterparam vcm0=0.6
alterparam vcm=0.55
alterparam vheld=0
alterparam release=2u
alterparam cycled=1
alterparam change=18.5u
reset
tran 2n 35u 0 5n
wrdata startup_low_quarter.txt v(outp) v(outn) v(inp) v(inn) v(pd)
alterparam vcm0=0.65
alterparam vcm=0.65
alterparam vheld=0.2
alterparam release=2.495u
alterparam cycled=0
alterparam change=10.5u
reset
tran 2n 27u 0 5n
wrdata startup_held_quarter.txt v(outp) v(outn) v(inp) v(inn) v(pd)
.endc

.end
