* response.sp  All-pass response of the section: 11 tones at once
* Tones at bins 5, 9, ... 45 of a 100-period record (50 to 450 kHz at
* fs = 1 MHz), 20 mV peak differential each, with Schroeder phases so
* that the sum stays well inside the swing. An ideal sample-and-hold in
* the testbench samples their sum at 0.4995 us of each period and holds
* it for one period, so x[n] changes between phi1 and phi2 and stays
* constant through the phi2 of period n and the phi1 of period n+1
* (plan section 4.1). pd is released at 1 us; the record is the 100
* periods after 30 settling periods, and both x[n] and y[n] are read by
* the post script at 0.98 us of each period from response.txt.

.param period=1u
VDD  vdd  0 {vdd}
VCMI vcmi 0 0.4
VCMO vcmo 0 0.6
Vp1  phi1   0 pulse(0 {vdd} 10n 1n 1n 478n 1u)
Vp1b phi1_b 0 pulse({vdd} 0 10n 1n 1n 478n 1u)
Vp2  phi2   0 pulse(0 {vdd} 510n 1n 1n 478n 1u)
Vp2b phi2_b 0 pulse({vdd} 0 510n 1n 1n 478n 1u)
Vpd  pd   0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* the tones in series, 20 mV each, differential peak
Vt1  t1  0   sin(0 20m 50k  0 0 0)
Vt2  t2  t1  sin(0 20m 90k  0 0 -32.727)
Vt3  t3  t2  sin(0 20m 130k 0 0 -98.182)
Vt4  t4  t3  sin(0 20m 170k 0 0 163.636)
Vt5  t5  t4  sin(0 20m 210k 0 0 32.727)
Vt6  t6  t5  sin(0 20m 250k 0 0 -130.909)
Vt7  t7  t6  sin(0 20m 290k 0 0 32.727)
Vt8  t8  t7  sin(0 20m 330k 0 0 163.636)
Vt9  t9  t8  sin(0 20m 370k 0 0 -98.182)
Vt10 t10 t9  sin(0 20m 410k 0 0 -32.727)
Vt11 t11 t10 sin(0 20m 450k 0 0 0)

* ideal sample-and-hold: closed about 0.4975 to 0.4995 us of each period
Vsh  shc 0 pulse(0 1 497n 1n 1n 1n 1u)
Ssh  t11 xs shc 0 swsh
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
meas tran supply_avg avg i(VDD) from=31u to=131u
let supply = -supply_avg*1e6
echo "supply_ua = $&supply"
let xd = v(inp) - v(inn)
let yd = v(outp) - v(outn)
wrdata response.txt xd yd
.endc

.end
