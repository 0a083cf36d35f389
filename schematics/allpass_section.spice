* ----------------------------------------------------------------------
* allpass_section.spice  First-order all-pass section around the OTA
* ----------------------------------------------------------------------
* Sizes in double braces are substituted from the design file at build
* time by sercaplayout.schematic. Side p: input inp, summing node sump
* (the OTA's inverting input for outp), output outp; side n mirrors it.
* Top plates face the summing node or VCMI; bottom plates carry signals.

{{switch.subckt}}

.subckt allpass_section VDD VSS inp inn outp outn VCMI VCMO phi1 phi1_b phi2 phi2_b pd

XOTA sumn sump outp outn inp inn VCMI VCMO phi1 phi1_b phi2 phi2_b pd ph1 ph1_b ph2 ph2_b VDD VSS ota

* side p
XCm_p   cmp_t cmp_b cap_cmim w={{main.unit_side}}u l={{main.unit_side}}u m={{section.m}}
XCn_p   cnp_t cnp_b cap_cmim w={{main.unit_side}}u l={{main.unit_side}}u m={{section.n}}
XCh_p   chp_t outp  cap_cmim w={{main.unit_side}}u l={{main.unit_side}}u m={{section.h}}
XSp1  inp   cmp_b ph1 ph1_b VDD VSS {{switch.name}}
XSp2  outp  cmp_b ph2 ph2_b VDD VSS {{switch.name}}
XSp3  VCMI  cmp_t ph1 ph1_b VDD VSS {{switch.name}}
XSp4  sump  cmp_t ph2 ph2_b VDD VSS {{switch.name}}
XSp5  outp  cnp_b ph1 ph1_b VDD VSS {{switch.name}}
XSp6  inp   cnp_b ph2 ph2_b VDD VSS {{switch.name}}
XSp7  VCMI  cnp_t ph1 ph1_b VDD VSS {{switch.name}}
XSp8  sump  cnp_t ph2 ph2_b VDD VSS {{switch.name}}
XSp9  sump  chp_t ph1 ph1_b VDD VSS {{switch.name}}
XSp10 VCMI  chp_t ph2 ph2_b VDD VSS {{switch.name}}

* side n
XCm_n   cmn_t cmn_b cap_cmim w={{main.unit_side}}u l={{main.unit_side}}u m={{section.m}}
XCn_n   cnn_t cnn_b cap_cmim w={{main.unit_side}}u l={{main.unit_side}}u m={{section.n}}
XCh_n   chn_t outn  cap_cmim w={{main.unit_side}}u l={{main.unit_side}}u m={{section.h}}
XSn1  inn   cmn_b ph1 ph1_b VDD VSS {{switch.name}}
XSn2  outn  cmn_b ph2 ph2_b VDD VSS {{switch.name}}
XSn3  VCMI  cmn_t ph1 ph1_b VDD VSS {{switch.name}}
XSn4  sumn  cmn_t ph2 ph2_b VDD VSS {{switch.name}}
XSn5  outn  cnn_b ph1 ph1_b VDD VSS {{switch.name}}
XSn6  inn   cnn_b ph2 ph2_b VDD VSS {{switch.name}}
XSn7  VCMI  cnn_t ph1 ph1_b VDD VSS {{switch.name}}
XSn8  sumn  cnn_t ph2 ph2_b VDD VSS {{switch.name}}
XSn9  sumn  chn_t ph1 ph1_b VDD VSS {{switch.name}}
XSn10 VCMI  chn_t ph2 ph2_b VDD VSS {{switch.name}}
.ends allpass_section
