* ota_step.sp  Closed-loop 0.3 V differential step settling of the OTA
* Cm feeds back, Cn takes the input step and Ch loads each output, as in
* phi2, with the CMFB capacitors on the outputs. The register is held
* released (each latch output held) and the CMFB is its ideal equivalent,
* a unit level shift from the output common mode to the sink control node;
* 1 GOhm bias resistors hold the summing nodes at VCMI for the operating
* point.

.param unit=218f

* a 1 TOhm shunt on every node lets the running operating point converge
* at ss, where gmin and source stepping both fail on the bias loops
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

* the input step of 0.3*14/9 V gives 0.3 V at the output
Vstp xp 0 pulse(0.6 {0.6+0.15*14/9} 100n 1n 1n 10u 20u)
Vstn xn 0 pulse(0.6 {0.6-0.15*14/9} 100n 1n 1n 10u 20u)
Cnp  xp   sump {9*unit}
Cnn  xn   sumn {9*unit}
Cmp  sump outp {14*unit}
Cmn  sumn outn {14*unit}
Rbp  sump vcmi 1G
Rbn  sumn vcmi 1G
Chp  outp vcmi {9*unit}
Chn  outn vcmi {9*unit}
Ccp  outp 0 {8*152f}
Ccn  outn 0 {8*152f}
XDUT sumn sump outp outn vcmo vcmo vcmi vcmo phi1 phi1_b phi2 phi2_b pd ph1 ph1_b ph2 ph2_b vdd 0 ota

.option reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
tran 0.2n 1.1u 0 0.5n
let vod = v(outp) - v(outn)
meas tran final find vod at=1.1u
meas tran before find vod at=99n
let error = abs(vod - final) / abs(final - before)
let late = error gt 1e-4
meas tran last_out when late=0.5 fall=last
let settle = (last_out - 100n)*1e9
echo "settle_ns = $&settle"
.endc

.end
