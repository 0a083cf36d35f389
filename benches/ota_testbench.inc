* ota_testbench.inc  OTA with held register and ideal common-mode loop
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
Vm0  xdut.xr.m0 0 {vdd}
Vm1  xdut.xr.m1 0 {vdd}
Vq1  xdut.xr.q1 0 {vdd}
Vm2  xdut.xr.m2 0 {vdd}
Vq2  xdut.q2    0 {vdd}
Vrst xdut.rst   0 0
* auxiliary gates at the output common mode: a correction of zero
Vaxp xdut.axp vcmo 0
Vaxn xdut.axn vcmo 0
Ecm  xdut.vctl xdut.vbn vol='(v(outp)+v(outn))/2 - 0.6'

Vdp  inp  vcmi dc {vin/2} ac 0.5
Vdn  inn  vcmi dc {-vin/2} ac -0.5
Clp  outp 0 {cload}
Cln  outn 0 {cload}
XDUT inp inn outp outn vcmo vcmo vcmi vcmo phi1 phi1_b phi2 phi2_b pd ph1 ph1_b ph2 ph2_b vdd 0 ota
