* ota_gain.sp  Open-loop gain, boosters' region and loop margins of the OTA
* Every latch of the register is held released and the switched-capacitor
* CMFB is replaced by its ideal equivalent, a unit level shift from the
* output common mode to the sink control node, so that the dc and ac runs
* have a defined common mode. A coarse dc sweep of the differential input,
* wide enough for the OTA's offset under mismatch, finds where the outputs
* cross; a fine sweep about that input finds the inputs that set them
* equal (the 0.60 V point, whose input is the OTA's offset) and 0.3 V
* apart (0.45 and 0.75 V). The gain is taken by ac at each of the three
* operating points.

.include ota_testbench.inc

.control
set num_threads=1

* inputs that balance the outputs and set them apart
dc Vdp -40m 40m 0.5m
let vod = v(outp) - v(outn)
meas dc crossing when vod=0
let fine_lo = crossing - 1m
let fine_hi = crossing + 1m
dc Vdp $&fine_lo $&fine_hi 5u
let vod = v(outp) - v(outn)
meas dc offset_0v45 when vod=-0.3
meas dc offset_0v60 when vod=0
meas dc offset_0v75 when vod=0.3
set offset_0v45 = "$&offset_0v45"
set offset_0v60 = "$&offset_0v60"
set offset_0v75 = "$&offset_0v75"

* open-loop dc gain at each output level
alterparam vin=$offset_0v45
reset
op
echo "---- show 0v45"
show all : ids gm gds vds vdss
ac dec 20 1 1e9
let gain = db(v(outp) - v(outn))
meas ac gain_0v45 find gain at=1
alterparam vin=$offset_0v75
reset
op
echo "---- show 0v75"
show all : ids gm gds vds vdss
ac dec 20 1 1e9
let gain = db(v(outp) - v(outn))
meas ac gain_0v75 find gain at=1
alterparam vin=$offset_0v60
reset
op
echo "---- show 0v60"
show all : ids gm gds vds vdss
ac dec 20 1 1e9
let gain = db(v(outp) - v(outn))
meas ac gain_0v60 find gain at=1

* loop gain in phi2 (3.9 pF, feedback factor 0.57) and phi1 (2.8 pF, 0.87)
alterparam cload=3.9p
reset
ac dec 50 1e4 1e9
let loop = 0.57*(v(outp) - v(outn))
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
let loop = 0.87*(v(outp) - v(outn))
let phase = 180/pi*cph(loop)
meas ac ugf_phi1 when vdb(loop)=0
meas ac phase_phi1 find phase when vdb(loop)=0
let ugf = ugf_phi1/1e6
let margin = 180 + phase_phi1
echo "ugf_phi1_mhz = $&ugf"
echo "pm_phi1_deg = $&margin"
.endc

.end
