* pd_sweep.sp  pd asserted at eight instants of a period while the section runs
* The section runs with a 0.2 V differential input held at VCMO. pd falls
* at 1 us and every 4 us after, early in a period, and is asserted about
* 2 us later at one of eight instants of the period: the gap before phi1,
* the middle of the rise of phi1, inside phi1, the middle of its fall, the
* gap after it, the middle of the rise of phi2, inside phi2 and the middle
* of its fall. Every run must finish, and the register must let go after
* every release and clear at every assertion. maxstep is the maximum time
* step, which the row sets.

.param maxstep=5n
.csparam maxstep={maxstep}
VDD  vdd  0 {vdd}
VCMI vcmi 0 0.4
VCMO vcmo 0 0.6
Vp1  phi1   0 pulse(0 {vdd} 10n 1n 1n 478n 1u)
Vp1b phi1_b 0 pulse({vdd} 0 10n 1n 1n 478n 1u)
Vp2  phi2   0 pulse(0 {vdd} 510n 1n 1n 478n 1u)
Vp2b phi2_b 0 pulse({vdd} 0 510n 1n 1n 478n 1u)
Vpd  pd   0 pwl(0 {vdd} 1u {vdd} 1.001u 0
+ 3u 0       3.001u {vdd}       5u {vdd} 5.001u 0
+ 7.0105u 0  7.0115u {vdd}      9u {vdd} 9.001u 0
+ 11.25u 0   11.251u {vdd}     13u {vdd} 13.001u 0
+ 15.4895u 0 15.4905u {vdd}    17u {vdd} 17.001u 0
+ 19.5u 0    19.501u {vdd}     21u {vdd} 21.001u 0
+ 23.5105u 0 23.5115u {vdd}    25u {vdd} 25.001u 0
+ 27.75u 0   27.751u {vdd}     29u {vdd} 29.001u 0
+ 31.9895u 0 31.9905u {vdd})
Vinp inp  0 0.7
Vinn inn  0 0.5
XDUT vdd 0 inp inn outp outn vcmi vcmo phi1 phi1_b phi2 phi2_b pd allpass_section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 33u 0 $&maxstep
wrdata pd_sweep.txt v(pd) v(xdut.xota.q2) v(outp) v(outn)
.endc

.end
