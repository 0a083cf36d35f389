* response_tone.sp  Section response to one tone, beside the 11-tone run
* The tone of bin 25 of the response bench (250 kHz at fs = 1 MHz, 20 mV
* peak differential, same phase) alone, with the same sample-and-hold,
* release, settling and record, so that H at bin 25 can be set against
* the 11-tone run's. It is run by hand with signoff sim; no row uses it.

.param period=1u
VDD  vdd  0 {vdd}
VCMI vcmi 0 0.4
VCMO vcmo 0 0.6
Vp1  phi1   0 pulse(0 {vdd} 10n 1n 1n 478n 1u)
Vp1b phi1_b 0 pulse({vdd} 0 10n 1n 1n 478n 1u)
Vp2  phi2   0 pulse(0 {vdd} 510n 1n 1n 478n 1u)
Vp2b phi2_b 0 pulse({vdd} 0 510n 1n 1n 478n 1u)
Vpd  pd   0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

Vt6  t6  0   sin(0 20m 250k 0 0 -130.909)

* ideal sample-and-hold: closed about 0.4975 to 0.4995 us of each period
Vsh  shc 0 pulse(0 1 497n 1n 1n 1n 1u)
Ssh  t6 xs shc 0 swsh
.model swsh sw vt=0.5 vh=0 ron=1 roff=1e15
Chs  xs 0 1p
Einp inp vcmo xs 0 0.5
Einn inn vcmo xs 0 -0.5

XDUT vdd 0 inp inn outp outn vcmi vcmo phi1 phi1_b phi2 phi2_b pd allpass_section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 131u 30u 5n
let xd = v(inp) - v(inn)
let yd = v(outp) - v(outn)
wrdata response.txt xd yd
.endc

.end
