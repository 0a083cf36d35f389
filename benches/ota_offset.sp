* ota_offset.sp  Input-referred offset of the OTA alone
* The testbench of ota_gain.sp: every latch of the register held released
* and the CMFB replaced by its ideal level shift. A coarse dc sweep finds
* where the outputs cross and a fine sweep the differential input that
* balances them. Only the dc sweeps run, so that a split Monte Carlo by
* device group costs a few seconds a sample; no row uses it.

.param vin=0 cload=2p

* a 1 TOhm shunt on every node lets the operating point converge at ss,
* where gmin and source stepping and the transient fallback all fail
.option rshunt=1e12

VDD  vdd  0 {vdd}
VCMI vcmi 0 0.4
VCMO vcmo 0 0.6
Vpd  pd   0 0
Vp1  phi1   0 0
Vp1b phi1_b 0 {vdd}
Vp2  phi2   0 0
Vp2b phi2_b 0 {vdd}
Vm1  xdut.xr.m1 0 {vdd}
Vq1  xdut.xr.q1 0 {vdd}
Vm2  xdut.xr.m2 0 {vdd}
Vq2  xdut.q2    0 {vdd}
Vrst xdut.rst   0 0
Ecm  xdut.vctl xdut.vbn vol='(v(outp)+v(outn))/2 - 0.6'

Vdp  inp  vcmi dc {vin/2} ac 0.5
Vdn  inn  vcmi dc {-vin/2} ac -0.5
Clp  outp 0 {cload}
Cln  outn 0 {cload}
XDUT inp inn outp outn vcmo vcmo vcmi vcmo phi1 phi1_b phi2 phi2_b pd ph1 ph1_b ph2 ph2_b vdd 0 ota

.control
set num_threads=1
dc Vdp -40m 40m 0.5m
let vod = v(outp) - v(outn)
meas dc crossing when vod=0
let fine_lo = crossing - 1m
let fine_hi = crossing + 1m
dc Vdp $&fine_lo $&fine_hi 5u
let vod = v(outp) - v(outn)
meas dc offset_0v60 when vod=0
let offset = offset_0v60*1e3
echo "offset_mv = $&offset"
.endc

.end
