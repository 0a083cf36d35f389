* pair_gm.sp  gm/Id of one finger of the pmos pair at its operating point
* Second source for the pair's split: at 20 mV the split must be close to
* (gm/Id) * 10 mV. The runner writes corner.inc, dut.spice (pair_pmos as
* DUT) and polarity.inc (benches/pair_pmos.inc).

.include corner.inc
.include dut.spice
.include polarity.inc

.control
set num_threads=1
op
let gm_over_id = @n.xdut.x1.x1.xma0.nsg13_lv_pmos[gm] / abs(@n.xdut.x1.x1.xma0.nsg13_lv_pmos[ids])
print gm_over_id
.endc

.end
