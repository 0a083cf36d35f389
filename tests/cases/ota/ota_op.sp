* ota_op.sp  Operating point and open-loop gain of the OTA at 0.6 V out
* The test runs it at ss, where the operating point converges without
* gmin or source stepping.
* The runner writes corner.inc with the model corners and dut.spice with
* the OTA netlist. Every latch of the register is held released and the CMFB is a unit
* level shift at the sink control node, as in the gain bench.

.include corner.inc
.include dut.spice
.option rshunt=1e12

VDD  vdd  0 1.2
VCMI vcmi 0 0.4
VCMO vcmo 0 0.6
Vpd  pd   0 0
Vp1  phi1   0 0
Vp1b phi1_b 0 1.2
Vp2  phi2   0 0
Vp2b phi2_b 0 1.2
Vm0  xdut.xr.m0 0 1.2
Vm1  xdut.xr.m1 0 1.2
Vq1  xdut.xr.q1 0 1.2
Vm2  xdut.xr.m2 0 1.2
Vq2  xdut.q2    0 1.2
Vrst xdut.rst   0 0
* auxiliary gates at the output common mode: a correction of zero
Vaxp xdut.axp vcmo 0
Vaxn xdut.axn vcmo 0
Ecm  xdut.vctl xdut.vbn vol='(v(outp)+v(outn))/2 - 0.6'
Vshp outp shp  dc 0.2
Lfp  shp  innd 1e9
Cfp  innd 0    1
Vacn inn  innd dc 0 ac -0.5
Vshn outn shn  dc 0.2
Lfn  shn  inpd 1e9
Cfn  inpd 0    1
Vacp inp  inpd dc 0 ac 0.5
Clp  outp 0 2p
Cln  outn 0 2p
XDUT inp inn outp outn vcmo vcmo vcmi vcmo phi1 phi1_b phi2 phi2_b pd ph1 ph1_b ph2 ph2_b vdd 0 ota

.control
set num_threads=1
op
let supply = -i(VDD)
print supply
echo "---- show op"
show all : ids gm gds vds vdss
ac dec 10 1 1e3
let gain = db(v(outp)-v(outn))
meas ac gain_db find gain at=1
.endc

.end
