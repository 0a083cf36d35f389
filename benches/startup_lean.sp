* startup_lean.sp  Start-up after power-down with a held input, short record
* The operating point is taken with pd asserted. A 0.2 V differential
* input is held 50 mV above VCMO from 1.5 us, and pd falls at 2.495 us,
* just after phi1 ends, which delays the register's release by one period.
* The record ends 8 us after the release. It holds no input step and no
* settled reference, so the post script takes each output's steady value
* from the record itself and prints the section's output offset at both
* read instants. Rows with samples = N run this case under mismatch.
* maxstep is the maximum time step, 5 ns unless a run sets it.

.param vcm=0.65 vheld=0.2 release=2.495u
.param maxstep=5n
.csparam maxstep={maxstep}

* a 1 TOhm shunt on every node lets the power-down operating point converge
* in mismatch samples where every fallback of the solver fails without it
.option rshunt=1e12

VDD  vdd  0 {vdd}
VCMI vcmi 0 0.4
VCMO vcmo 0 0.6
Vp1  phi1   0 pulse(0 {vdd} 10n 1n 1n 478n 1u)
Vp1b phi1_b 0 pulse({vdd} 0 10n 1n 1n 478n 1u)
Vp2  phi2   0 pulse(0 {vdd} 510n 1n 1n 478n 1u)
Vp2b phi2_b 0 pulse({vdd} 0 510n 1n 1n 478n 1u)
Vpd  pd   0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
Vinp inp  0 pwl(0 0.6 1.5u 0.6 1.501u {vcm+vheld/2})
Vinn inn  0 pwl(0 0.6 1.5u 0.6 1.501u {vcm-vheld/2})
XDUT vdd 0 inp inn outp outn vcmi vcmo phi1 phi1_b phi2 phi2_b pd allpass_section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 10.5u 0 $&maxstep
wrdata startup_lean.txt v(outp) v(outn) v(inp) v(inn) v(pd) i(VDD)
.endc

.end
