* pair_split.sp  differential pair current split against input difference
* The runner writes corner.inc with the model corner, polarity.inc with
* the tail, gate and drain sources of the pair's polarity, and dut.spice
* with the netlist under test, called as DUT (DA DB GA GB S B). GA sits
* VDIFF above GB.

.include corner.inc
.include dut.spice
.include polarity.inc

.option reltol=1e-5

.control
set num_threads=1
dc VDIFF -0.1 0.1 0.002
let side_a = sense * i(VDA)
let side_b = sense * i(VDB)
let split  = (side_a - side_b) / (side_a + side_b)
let total  = side_a + side_b
meas dc split_at_0   find split at=0
meas dc split_at_20m find split at=0.02
meas dc total_at_0   find total at=0
.endc

.end
