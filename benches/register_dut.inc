* register_dut.inc  Reset register and phase gates with their gate loads
* The register makes its own complements of the phases, so the skew of
* phi1_b and phi2_b reaches only the two phase gates, as in the OTA.

XDUT pd phi1 phi2 q2 rst hold hold_b halt halt_b aux aux_b vdd 0 ota_register
XG1  phi1 phi1_b halt halt_b ph1 ph1_b vdd 0 ota_gate
XG2  phi2 phi2_b halt halt_b ph2 ph2_b vdd 0 ota_gate

* gate loads: q2 and rst on the summing-node switches, hold on the output
* holds and the control node's switch, aux on the storage switches, the
* gated phases on the section's and the CMFB's switches
Cq2     q2     0 10f
Crst    rst    0 5f
Chold   hold   0 20f
Chold_b hold_b 0 35f
Caux    aux    0 5f
Caux_b  aux_b  0 10f
Cph1    ph1    0 50f
Cph1_b  ph1_b  0 50f
Cph2    ph2    0 50f
Cph2_b  ph2_b  0 50f
