* cmfb.sp  Common-mode refresh of the switched-capacitor CMFB
* The section runs with its input held at 0.6 V. VCMO steps by 20 mV at
* 5.5 us, after the reset has ended, so the output common mode must follow
* it through the refresh of Cc by Cs. Every read that the figures compare
* falls at the end of phi1, because the common mode differs by a steady
* millivolt or two between the ends of the two phases. The error five
* periods after the step is given as a share of the step, against the
* last read of the record, and the refresh factor is the error one period
* after the first refresh over the error just after it.

VDD  vdd  0 {vdd}
VCMI vcmi 0 0.4
VCMO vcmo 0 pwl(0 0.6 5.5u 0.6 5.501u 0.62)
Vp1  phi1   0 pulse(0 {vdd} 10n 1n 1n 478n 1u)
Vp1b phi1_b 0 pulse({vdd} 0 10n 1n 1n 478n 1u)
Vp2  phi2   0 pulse(0 {vdd} 510n 1n 1n 478n 1u)
Vp2b phi2_b 0 pulse({vdd} 0 510n 1n 1n 478n 1u)
Vpd  pd   0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vinp inp  0 0.6
Vinn inn  0 0.6
XDUT vdd 0 inp inn outp outn vcmi vcmo phi1 phi1_b phi2 phi2_b pd allpass_section

.control
set num_threads=1
tran 2n 16u 0 5n
let common = (v(outp) + v(outn))/2
meas tran cm_before find common at=5.48u
meas tran cm_one find common at=6.48u
meas tran cm_two find common at=7.48u
meas tran cm_five find common at=10.48u
meas tran cm_end find common at=15.48u
meas tran cm_phase2 find common at=15.98u
let moved = cm_end - cm_before
let residue = 100*abs(cm_five - cm_end)/abs(moved)
if abs(moved) < 0.01
  let residue = 100
end
let refresh = (cm_two - cm_end)/(cm_one - cm_end)
let moved_mv = 1000*moved
let phase_mv = 1000*(cm_phase2 - cm_end)
echo "cm_moved_mv = $&moved_mv"
echo "cm_residue_pct = $&residue"
echo "cm_refresh = $&refresh"
echo "cm_phase_mv = $&phase_mv"
.endc

.end
