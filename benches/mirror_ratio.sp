* mirror_ratio.sp  cascode mirror output current against output level
* The runner writes corner.inc with the model corner, polarity.inc with
* the sources of the mirror's polarity, and dut.spice with the netlist
* under test, whose top subcircuit is called as DUT (IN OUT VCAS rail).

.include corner.inc
.include dut.spice
.include polarity.inc

.option reltol=1e-5

.control
set num_threads=1
dc VOUT 0.05 1.15 0.01
let ratio = sense * i(VOUT) / iref
meas dc ratio_at_0v3 find ratio at=0.3
meas dc ratio_at_0v6 find ratio at=0.6
meas dc ratio_at_0v9 find ratio at=0.9
meas dc vin_at_0v6 find v(in) at=0.6
.endc

.end
