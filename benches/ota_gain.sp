* ota_gain.sp  Open-loop gain, boosters' region and loop margins of the OTA
* Every latch of the register is held released and the switched-capacitor CMFB is
* replaced by its ideal equivalent, a unit level shift from the output
* common mode to the sink control node, so that the dc and ac runs have
* a defined common mode. A dc servo through 1 GH sets each output to its
* level; the ac source drives the inputs with the loop open.

.param vd=0 cload=2p
* a 1 TOhm shunt on every node lets the running operating point converge
* at ss, where gmin and source stepping both fail on the bias loops
.option rshunt=1e12
* the running operating point of tt as a starting guess, since the bias
* core, the boosters and the servo loops do not converge from zero
.nodeset v(inn)=0.4010 v(innd)=0.4010 v(inp)=0.4010 v(inpd)=0.4010 v(outn)=0.6009 v(outp)=0.6009
.nodeset v(xdut.bsb)=0.3805 v(xdut.fn)=0.2321 v(xdut.fp)=0.2321 v(xdut.gla)=0.4899
.nodeset v(xdut.glb)=0.6185 v(xdut.gnn)=0.6153 v(xdut.gnp)=0.6153 v(xdut.gpn)=0.5726
.nodeset v(xdut.gpp)=0.5726 v(xdut.na)=0.3103 v(xdut.nc1)=0.0035 v(xdut.nc2)=0.0033
.nodeset v(xdut.nm)=0.0080 v(xdut.nr)=0.0758 v(xdut.nts)=0.0047 v(xdut.rsb)=0.3794
.nodeset v(xdut.sa0)=1.1947 v(xdut.sa1)=1.1945 v(xdut.sa2)=1.1945 v(xdut.spn)=0.9567
.nodeset v(xdut.spp)=0.9567 v(xdut.st)=0.0145 v(xdut.tail)=0.9217 v(xdut.vbc)=0.7218
.nodeset v(xdut.vbn)=0.3609 v(xdut.vbp)=0.7080 v(xdut.vctl)=0.3618 v(xdut.vdb)=1.1868
.nodeset v(xdut.vdda)=1.1877 v(xdut.vtf)=0.2432 v(xdut.vts)=0.9507

VDD  vdd  0 {vdd}
VCMI vcmi 0 0.4
VCMO vcmo 0 0.6
Vpd  pd   0 0
Vp1  phi1   0 0
Vp1b phi1_b 0 {vdd}
Vp2  phi2   0 0
Vp2b phi2_b 0 {vdd}
Vm1  xdut.m1  0 {vdd}
Vq1  xdut.q1  0 {vdd}
Vm2  xdut.m2  0 {vdd}
Vq2  xdut.q2  0 {vdd}
Vrst xdut.rst 0 0
Ecm  xdut.vctl xdut.vbn vol='(v(outp)+v(outn))/2 - 0.6'

* dc servo; the loop is open for ac
Vshp outp shp  dc {0.2 + vd/2}
Lfp  shp  innd 1e9
Cfp  innd 0    1
Vacn inn  innd dc 0 ac -0.5
Vshn outn shn  dc {0.2 - vd/2}
Lfn  shn  inpd 1e9
Cfn  inpd 0    1
Vacp inp  inpd dc 0 ac 0.5
Clp  outp 0 {cload}
Cln  outn 0 {cload}
XDUT inp inn outp outn vcmo vcmo vcmi vcmo phi1 phi1_b phi2 phi2_b pd ph1 ph1_b ph2 ph2_b vdd 0 ota

.control
set num_threads=1
* open-loop dc gain, outputs at 0.45, 0.60 and 0.75 V
alterparam vd=-0.3
reset
op
echo "---- show 0v45"
show all : ids gm gds vds vdss
ac dec 20 1 1e9
let gain = db(v(outp)-v(outn))
meas ac gain_0v45 find gain at=1
alterparam vd=0
reset
op
echo "---- show 0v60"
show all : ids gm gds vds vdss
ac dec 20 1 1e9
let gain = db(v(outp)-v(outn))
meas ac gain_0v60 find gain at=1
alterparam vd=0.3
reset
op
echo "---- show 0v75"
show all : ids gm gds vds vdss
ac dec 20 1 1e9
let gain = db(v(outp)-v(outn))
meas ac gain_0v75 find gain at=1

* loop gain in phi2 (3.9 pF, feedback factor 0.57) and phi1 (2.8 pF, 0.87)
alterparam vd=0
alterparam cload=3.9p
reset
ac dec 50 1e4 1e9
let loop = 0.57*(v(outp)-v(outn))
let phase = 180/pi*cph(loop)
meas ac ugf_phi2 when vdb(loop)=0
meas ac phase_phi2 find phase when vdb(loop)=0
let ugf = ugf_phi2/1e6
let margin = 180 + phase_phi2
echo "ugf_phi2_mhz = $&ugf"
echo "pm_phi2_deg = $&margin"
alterparam cload=2.8p
reset
ac dec 50 1e4 1e9
let loop = 0.87*(v(outp)-v(outn))
let phase = 180/pi*cph(loop)
meas ac ugf_phi1 when vdb(loop)=0
meas ac phase_phi1 find phase when vdb(loop)=0
let ugf = ugf_phi1/1e6
let margin = 180 + phase_phi1
echo "ugf_phi1_mhz = $&ugf"
echo "pm_phi1_deg = $&margin"
.endc

.end
