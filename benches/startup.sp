* startup.sp  Start-up after power-down, at VCMO and with a held input
* pd is released at 20 us. Case vcmo keeps the input at VCMO; case held
* applies a 0.2 V differential input at 10.5 us, during power-down. In
* both, the input steps by 0.2 V at 25.5 us, the first change of the
* held input 5 us after release. The CMFB capacitors are as drawn;
* startup_cmfb.sp runs the same cases at half and a quarter of their size.

.param vheld=0
VDD  vdd  0 {vdd}
VCMI vcmi 0 0.4
VCMO vcmo 0 0.6
Vp1  phi1   0 pulse(0 {vdd} 10n 1n 1n 478n 1u)
Vp1b phi1_b 0 pulse({vdd} 0 10n 1n 1n 478n 1u)
Vp2  phi2   0 pulse(0 {vdd} 510n 1n 1n 478n 1u)
Vp2b phi2_b 0 pulse({vdd} 0 510n 1n 1n 478n 1u)
Vpd  pd   0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
Vinp inp  0 pwl(0 0.6 10.5u 0.6 10.501u {0.6+vheld/2} 25.5u {0.6+vheld/2} 25.501u {0.7+vheld/2})
Vinn inn  0 pwl(0 0.6 10.5u 0.6 10.501u {0.6-vheld/2} 25.5u {0.6-vheld/2} 25.501u {0.5-vheld/2})
XDUT vdd 0 inp inn outp outn vcmi vcmo phi1 phi1_b phi2 phi2_b pd allpass_section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CMFB capacitors as drawn
tran 2n 38u 0 5n
wrdata startup_vcmo_full.txt v(outp) v(outn) v(inp) v(inn)
alterparam vheld=0.2
reset
tran 2n 38u 0 5n
wrdata startup_held_full.txt v(outp) v(outn) v(inp) v(inn)
.endc

.end
