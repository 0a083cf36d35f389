* small.spice  Two subcircuits with kit devices of each kind, for the mismatch copy
.subckt ota_switch a b on on_b VDD VSS
XMn a on   b VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMp a on_b b VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends ota_switch

.subckt stage in out VDD VSS
XMa out in VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=6
XRa out mid VSS rppd w=0.5u l=30u b=0
XCa mid VSS cap_cmim w={ 10u*scale } l={ 10u*scale } m=2
XS1 out in on on_b VDD VSS ota_switch
.ends stage
