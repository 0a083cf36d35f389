* pd.sp  VDD current with power-down asserted and the phases running
* The held input changes by 0.2 V differential every two periods while
* the phases run, as it may in use; only the VDD current is judged.

VDD  vdd  0 {vdd}
VCMI vcmi 0 0.4
VCMO vcmo 0 0.6
Vp1  phi1   0 pulse(0 {vdd} 10n 1n 1n 478n 1u)
Vp1b phi1_b 0 pulse({vdd} 0 10n 1n 1n 478n 1u)
Vp2  phi2   0 pulse(0 {vdd} 510n 1n 1n 478n 1u)
Vp2b phi2_b 0 pulse({vdd} 0 510n 1n 1n 478n 1u)
Vpd  pd   0 {vdd}
Vinp inp  0 pulse(0.55 0.65 0.5u 1n 1n 2u 4u)
Vinn inn  0 pulse(0.65 0.55 0.5u 1n 1n 2u 4u)
X1   vdd 0 inp inn outp outn vcmi vcmo phi1 phi1_b phi2 phi2_b pd allpass_section

.control
set num_threads=1
tran 2n 14u 0 5n
meas tran pd_avg avg i(VDD) from=4u to=14u
let current = -pd_avg*1e6
echo "current_ua = $&current"
echo "---- show pd"
show all : ids
.endc

.end
