* supply.sp  Average VDD current of the section with the phases running
* The input is a held differential square of 0.2 V that changes every
* four periods at 0.50 us of a period, so the OTA slews as in use. The
* run starts in power-down, where the operating point is defined, and
* releases pd after one period.

.param period=1u
VDD  vdd  0 {vdd}
VCMI vcmi 0 0.4
VCMO vcmo 0 0.6
Vp1  phi1   0 pulse(0 {vdd} 10n 1n 1n 478n 1u)
Vp1b phi1_b 0 pulse({vdd} 0 10n 1n 1n 478n 1u)
Vp2  phi2   0 pulse(0 {vdd} 510n 1n 1n 478n 1u)
Vp2b phi2_b 0 pulse({vdd} 0 510n 1n 1n 478n 1u)
Vpd  pd   0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vinp inp  0 pulse(0.55 0.65 0.5u 1n 1n 4u 8u)
Vinn inn  0 pulse(0.65 0.55 0.5u 1n 1n 4u 8u)
XDUT vdd 0 inp inn outp outn vcmi vcmo phi1 phi1_b phi2 phi2_b pd allpass_section

.control
set num_threads=1
tran 2n 22u 0 5n
meas tran supply_avg avg i(VDD) from=6u to=22u
let supply = -supply_avg*1e6
echo "supply_ua = $&supply"
.endc

.end
