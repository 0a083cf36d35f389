* thd_tone.sp  Known tone and harmonics for the THD post script
* 0.25 V peak at bin 15 of a 256-period record (58.59375 kHz with 1 us
* periods), its second harmonic 60 dB and its third 80 dB below it, all
* from ideal sources. The deck records and analyses yd as benches/thd.sp
* does, so that the post script and ngspice's fourier can be compared on
* a tone of known amplitude.

V1   a    0 sin(0 0.25 58.59375k 0 0 90)
V2   b    a sin(0 250u 117.1875k 0 0 30)
V3   outp b sin(0 25u 175.78125k 0 0 60)
Rout outp 0 1k
Vin  inp  0 0
Rin  inp  0 1k

.control
set wr_singlescale
set wr_vecnames
tran 1u 287u 30.98u 5n
let xd = v(inp)
let yd = v(outp)
wrdata thd.txt xd yd
linearize yd
set nfreqs=151
set fourgridsize=256
fourier 3.90625k yd
.endc

.end
