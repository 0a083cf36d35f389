* thd.sp  Distortion of the section at 0.6 Vpp differential output
* One tone at bin 15 of a 256-period record (58.59375 kHz at fs = 1 MHz,
* near fs/16), 0.3 V peak differential at the input, which the all-pass
* passes at unit gain. The ideal sample-and-hold of the response bench
* holds it for one period from 0.4995 us of each period. pd is released
* at 1 us; the record is the 256 periods after 30 settling periods, and
* the post script reads y[n] at 0.98 us of each period from thd.txt.
* As a second source, ngspice's fourier analyses the same 256 samples,
* taken by linearize on a 1 us grid from 30.98 us, with the record's
* frequency (fs/256) as fundamental.

.param period=1u
VDD  vdd  0 {vdd}
VCMI vcmi 0 0.4
VCMO vcmo 0 0.6
Vp1  phi1   0 pulse(0 {vdd} 10n 1n 1n 478n 1u)
Vp1b phi1_b 0 pulse({vdd} 0 10n 1n 1n 478n 1u)
Vp2  phi2   0 pulse(0 {vdd} 510n 1n 1n 478n 1u)
Vp2b phi2_b 0 pulse({vdd} 0 510n 1n 1n 478n 1u)
Vpd  pd   0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

Vt1  t1  0   sin(0 0.3 58.59375k 0 0 0)

* ideal sample-and-hold: closed about 0.4975 to 0.4995 us of each period
Vsh  shc 0 pulse(0 1 497n 1n 1n 1n 1u)
Ssh  t1 xs shc 0 swsh
.model swsh sw vt=0.5 vh=0 ron=1 roff=1e15
Chs  xs 0 1p
Einp inp vcmo xs 0 0.5
Einn inn vcmo xs 0 -0.5

XDUT vdd 0 inp inn outp outn vcmi vcmo phi1 phi1_b phi2 phi2_b pd allpass_section

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 287u 30.98u 5n
let xd = v(inp) - v(inn)
let yd = v(outp) - v(outn)
wrdata thd.txt xd yd
linearize yd
set nfreqs=151
set fourgridsize=256
fourier 3.90625k yd
.endc

.end
