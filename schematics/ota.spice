* ----------------------------------------------------------------------
* ota.spice  Folded-cascode OTA with boosters, bias, CMFB and offset nulling
* ----------------------------------------------------------------------
* Sizes in double braces are substituted from the design file at build
* time by sercaplayout.schematic; widths are totals over all fingers.

* ----------------------------------------------------------------------
* Latch cleared by pd: transparent while clk is high
* ----------------------------------------------------------------------
* The output q is a gate of its own, outside the storage loop, so that the
* next latch's input gate can never pull on this latch's state. The keeper
* is a static inverter of long devices that loses every fight with the
* input gate or the clear device. A keeper clocked off with the input gate
* had floating stack nodes that the register's own clock edges kicked past
* the rails, and ngspice stopped there at a 5 ns step.
.subckt ota_latch d q clk clk_b pd VDD VSS
* input gate
XMgn d   clk   a   VSS sg13_lv_nmos w={{ota.logic_n.w}}u l={{ota.logic_n.l}}u ng=1
XMgp d   clk_b a   VDD sg13_lv_pmos w={{ota.logic_p.w}}u l={{ota.logic_p.l}}u ng=1

* storage node to its inverse
XMvn ab  a     VSS VSS sg13_lv_nmos w={{ota.logic_n.w}}u l={{ota.logic_n.l}}u ng=1
XMvp ab  a     VDD VDD sg13_lv_pmos w={{ota.logic_p.w}}u l={{ota.logic_p.l}}u ng=1

* output q = nor(ab, pd)
XMoa q   ab    VSS VSS sg13_lv_nmos w={{ota.logic_n.w}}u l={{ota.logic_n.l}}u ng=1
XMob q   pd    VSS VSS sg13_lv_nmos w={{ota.logic_n.w}}u l={{ota.logic_n.l}}u ng=1
XMoc nq  pd    VDD VDD sg13_lv_pmos w={{ota.logic_p.w}}u l={{ota.logic_p.l}}u ng=1
XMod q   ab    nq  VDD sg13_lv_pmos w={{ota.logic_p.w}}u l={{ota.logic_p.l}}u ng=1

* weak static keeper and the clear of the storage node
XMkn a   ab    VSS VSS sg13_lv_nmos w={{ota.keeper_n.w}}u l={{ota.keeper_n.l}}u ng=1
XMkp a   ab    VDD VDD sg13_lv_pmos w={{ota.keeper_p.w}}u l={{ota.keeper_p.l}}u ng=1
XMcl a   pd    VSS VSS sg13_lv_nmos w={{ota.logic_n.w}}u l={{ota.logic_n.l}}u ng=1
.ends ota_latch

* ----------------------------------------------------------------------
* Static gates of logic size
* ----------------------------------------------------------------------
.subckt ota_inv a y VDD VSS
XMn y a VSS VSS sg13_lv_nmos w={{ota.logic_n.w}}u l={{ota.logic_n.l}}u ng=1
XMp y a VDD VDD sg13_lv_pmos w={{ota.logic_p.w}}u l={{ota.logic_p.l}}u ng=1
.ends ota_inv

.subckt ota_nor2 a b y VDD VSS
XMna y a VSS VSS sg13_lv_nmos w={{ota.logic_n.w}}u l={{ota.logic_n.l}}u ng=1
XMnb y b VSS VSS sg13_lv_nmos w={{ota.logic_n.w}}u l={{ota.logic_n.l}}u ng=1
XMpa x a VDD VDD sg13_lv_pmos w={{ota.logic_p.w}}u l={{ota.logic_p.l}}u ng=1
XMpb y b x   VDD sg13_lv_pmos w={{ota.logic_p.w}}u l={{ota.logic_p.l}}u ng=1
.ends ota_nor2

* y = not (b and (a1 or a2))
.subckt ota_oai21 a1 a2 b y VDD VSS
XMn1 y b  x   VSS sg13_lv_nmos w={{ota.logic_n.w}}u l={{ota.logic_n.l}}u ng=1
XMn2 x a1 VSS VSS sg13_lv_nmos w={{ota.logic_n.w}}u l={{ota.logic_n.l}}u ng=1
XMn3 x a2 VSS VSS sg13_lv_nmos w={{ota.logic_n.w}}u l={{ota.logic_n.l}}u ng=1
XMp1 y b  VDD VDD sg13_lv_pmos w={{ota.logic_p.w}}u l={{ota.logic_p.l}}u ng=1
XMp2 y a1 z   VDD sg13_lv_pmos w={{ota.logic_p.w}}u l={{ota.logic_p.l}}u ng=1
XMp3 z a2 VDD VDD sg13_lv_pmos w={{ota.logic_p.w}}u l={{ota.logic_p.l}}u ng=1
.ends ota_oai21

* ----------------------------------------------------------------------
* Reset register and nulling sequence
* ----------------------------------------------------------------------
* X0 is transparent while phi1 is low, so X1 takes the release only at a
* rising edge of phi1 and the bias has half a period or more before q1.
* q1 starts the nulling at a rising edge of phi2, aux opens the storage
* switches at the fall of that phi2, and m2 restores the hold one phase
* later; q2 rises one period after q1.
* X0 takes the release from an inverter of its own: its input gate, open
* at the operating point and switched at every phi1 edge, kept the bias's
* pd_b from converging and kicked it while running.
* Every latch is clocked from phi1, phi2 and their complements made here.
* The complements from outside may lag or lead by a nanosecond, and a lag
* of phi1_b left X0 and X1 open together at the fall of phi1, so that a
* release inside phi1 passed both latches at once. Each complement is a
* NOR with pd, the pd device at the rail, because the phases keep running
* in power-down and an inverter would draw VDD current at every edge.
.subckt ota_register pd phi1 phi2 q2 rst hold hold_b halt halt_b aux aux_b VDD VSS
XC1 pd    phi1 ck1_b VDD VSS ota_nor2
XC2 pd    phi2 ck2_b VDD VSS ota_nor2
XI0 pd    pd_r VDD VSS ota_inv
X0 pd_r m0 ck1_b phi1  pd VDD VSS ota_latch
X1 m0   m1 phi1  ck1_b pd VDD VSS ota_latch
X2 m1   q1 phi2  ck2_b pd VDD VSS ota_latch
X3 q1   m2 phi1  ck1_b pd VDD VSS ota_latch
X4 m2   q2 phi2  ck2_b pd VDD VSS ota_latch
XIr q2    rst VDD VSS ota_inv

* hold = not q2 and not (q1 and not m2)
XI1 q1    q1_b VDD VSS ota_inv
XN1 q1_b  m2 nul    VDD VSS ota_nor2
XN2 q2    nul hold  VDD VSS ota_nor2
XI2 hold  hold_b VDD VSS ota_inv

* halt = pd or (m1 and not m2)
XI3 m1    m1_b VDD VSS ota_inv
XN3 m1_b  m2 stop   VDD VSS ota_nor2
XN4 pd    stop halt_b VDD VSS ota_nor2
XI4 halt_b halt VDD VSS ota_inv

* aux = not (q1 and (m2 or not phi2))
XA1 m2    ck2_b q1 aux VDD VSS ota_oai21
XI5 aux   aux_b VDD VSS ota_inv
.ends ota_register

* ----------------------------------------------------------------------
* Phase gated by pd: g = phase and not pd, g_b its complement
* ----------------------------------------------------------------------
.subckt ota_gate phase phase_b pd pd_b g g_b VDD VSS
* g_b = nand(phase, pd_b); the pd_b device sits at the rail
XMna_p1 g_b phase VDD VDD sg13_lv_pmos w={{ota.logic_p.w}}u l={{ota.logic_p.l}}u ng=1
XMna_p2 g_b pd_b  VDD VDD sg13_lv_pmos w={{ota.logic_p.w}}u l={{ota.logic_p.l}}u ng=1
XMna_n1 g_b phase na  VSS sg13_lv_nmos w={{ota.logic_n.w}}u l={{ota.logic_n.l}}u ng=1
XMna_n2 na  pd_b  VSS VSS sg13_lv_nmos w={{ota.logic_n.w}}u l={{ota.logic_n.l}}u ng=1
* g = nor(phase_b, pd); the pd device sits at the rail
XMno_p1 no  pd      VDD VDD sg13_lv_pmos w={{ota.logic_p.w}}u l={{ota.logic_p.l}}u ng=1
XMno_p2 g   phase_b no  VDD sg13_lv_pmos w={{ota.logic_p.w}}u l={{ota.logic_p.l}}u ng=1
XMno_n1 g   phase_b VSS VSS sg13_lv_nmos w={{ota.logic_n.w}}u l={{ota.logic_n.l}}u ng=1
XMno_n2 g   pd      VSS VSS sg13_lv_nmos w={{ota.logic_n.w}}u l={{ota.logic_n.l}}u ng=1
.ends ota_gate

* ----------------------------------------------------------------------
* Small CMFB and reset switch
* ----------------------------------------------------------------------
.subckt ota_switch a b on on_b VDD VSS
XMn a on   b VSS sg13_lv_nmos w={{ota.switch_n.w}}u l={{ota.switch_n.l}}u ng=1
XMp a on_b b VDD sg13_lv_pmos w={{ota.switch_p.w}}u l={{ota.switch_p.l}}u ng=1
.ends ota_switch

* ----------------------------------------------------------------------
* Output hold switch of the reset
* ----------------------------------------------------------------------
.subckt ota_hold a b on on_b VDD VSS
XMn a on   b VSS sg13_lv_nmos w={{ota.hold_n.w}}u l={{ota.hold_n.l}}u ng={{ota.hold_n.ng}}
XMp a on_b b VDD sg13_lv_pmos w={{ota.hold_p.w}}u l={{ota.hold_p.l}}u ng={{ota.hold_p.ng}}
.ends ota_hold

* ----------------------------------------------------------------------
* OTA, bias, CMFB, reset register and phase gating
* ----------------------------------------------------------------------
.subckt ota inp inn outp outn holdp holdn VCMI VCMO phi1 phi1_b phi2 phi2_b pd ph1 ph1_b ph2 ph2_b VDD VSS
* the start-up bench scales the CMFB unit side by alterparam
.param cmfb_scale=1

* power-down control
XMpd_n  pd_b pd VSS VSS sg13_lv_nmos w={{ota.logic_n.w}}u l={{ota.logic_n.l}}u ng=1
XMpd_p  pd_b pd VDD VDD sg13_lv_pmos w={{ota.logic_p.w}}u l={{ota.logic_p.l}}u ng=1
XG1 phi1 phi1_b halt halt_b ph1 ph1_b VDD VSS ota_gate
XG2 phi2 phi2_b halt halt_b ph2 ph2_b VDD VSS ota_gate

* switched supply of the bias, tail and cascode sources
XMsw_a  vdda pd VDD VDD sg13_lv_pmos w={{ota.rail_switch.w}}u l={{ota.rail_switch.l}}u ng={{ota.rail_switch.ng}}

* constant-gm core
XMc_p1  vbc  vbc  vdda vdda sg13_lv_pmos w={{ota.unit_p.w}}u l={{ota.unit_p.l}}u ng={{ota.unit_p.ng}} m={{ota.core.p_m}}
XMc_p2  na   vbc  vdda vdda sg13_lv_pmos w={{ota.unit_p.w}}u l={{ota.unit_p.l}}u ng={{ota.unit_p.ng}} m={{ota.core.p_m}}
XMc_n1  na   na   nc1  VSS  sg13_lv_nmos w={{ota.core.n_w}}u l={{ota.core.n_l}}u ng=1 m=1
XMc_n2  vbc  na   nr   VSS  sg13_lv_nmos w={{ota.core.n_w}}u l={{ota.core.n_l}}u ng=1 m={{ota.core.k}}
XRc     nr   nc2  VSS rppd w={{ota.core.r_w}}u l={{ota.core.r_l}}u b=0
XMc_s1  nc1  pd_b VSS VSS sg13_lv_nmos w={{ota.pull_n.w}}u l={{ota.pull_n.l}}u ng=1
XMc_s2  nc2  pd_b VSS VSS sg13_lv_nmos w={{ota.pull_n.w}}u l={{ota.pull_n.l}}u ng=1

* start-up: st is high while the core carries no current; its pull-up is
* off in power-down, so that leakage into the switched rail finds no path
XMst_p  st   pd   vdda vdda sg13_lv_pmos w={{ota.startup.p_w}}u l={{ota.startup.p_l}}u ng=1
XMst_n  st   na   VSS  VSS  sg13_lv_nmos w={{ota.startup.n_w}}u l={{ota.startup.n_l}}u ng=1
XMst_k  vbc  st   na   VSS  sg13_lv_nmos w={{ota.startup.kick_w}}u l={{ota.startup.kick_l}}u ng=1
XMst_pd st   pd   VSS  VSS  sg13_lv_nmos w={{ota.pull_n.w}}u l={{ota.pull_n.l}}u ng=1

* common pmos master mirror
XMm_n   vbp  na   nm   VSS  sg13_lv_nmos w={{ota.core.n_w}}u l={{ota.core.n_l}}u ng=1 m={{ota.master.n_m}}
XMm_s   nm   pd_b VSS  VSS  sg13_lv_nmos w={{ota.pull_n.w}}u l={{ota.pull_n.l}}u ng=1
XMm_p   vbp  vbp  vdda vdda sg13_lv_pmos w={{ota.unit_p.w}}u l={{ota.unit_p.l}}u ng={{ota.unit_p.ng}} m={{ota.master.p_m}}

* booster targets from the core's current
XMt_f   vtf  vbc  vdda vdda sg13_lv_pmos w={{ota.unit_p.w}}u l={{ota.unit_p.l}}u ng={{ota.unit_p.ng}} m=1
XRt_f   vtf  VSS  VSS rppd w={{ota.target.r_w}}u l={{ota.target.fold_l}}u b=0
XMsw_t  vdt  pd   VDD  VDD  sg13_lv_pmos w={{ota.pull_p.w}}u l={{ota.pull_p.l}}u ng=1
XRt_s   vdt  vts  VSS rppd w={{ota.target.r_w}}u l={{ota.target.cas_l}}u b=0
XMt_s   vts  na   nts  VSS  sg13_lv_nmos w={{ota.core.n_w}}u l={{ota.core.n_l}}u ng=1 m=1
XMt_sw  nts  pd_b VSS  VSS  sg13_lv_nmos w={{ota.pull_n.w}}u l={{ota.pull_n.l}}u ng=1

* sink bias for the CMFB
XMb_p   vbn  vbp  vdda vdda sg13_lv_pmos w={{ota.unit_p.w}}u l={{ota.unit_p.l}}u ng={{ota.unit_p.ng}} m=1
XMb_n   vbn  vbn  VSS  VSS  sg13_lv_nmos w={{ota.unit_n.w}}u l={{ota.unit_n.l}}u ng={{ota.unit_n.ng}} m=1

* input pair and tail
XMtail  tail vbp  vdda vdda sg13_lv_pmos w={{ota.unit_p.w}}u l={{ota.unit_p.l}}u ng={{ota.unit_p.ng}} m={{ota.tail.m}}
XMin_p  fn   inp  tail vdda sg13_lv_pmos w={{ota.pair.w}}u l={{ota.pair.l}}u ng={{ota.pair.ng}}
XMin_n  fp   inn  tail vdda sg13_lv_pmos w={{ota.pair.w}}u l={{ota.pair.l}}u ng={{ota.pair.ng}}

* sinks, controlled by the CMFB
XMsk_p  fp   vctl VSS  VSS  sg13_lv_nmos w={{ota.unit_n.w}}u l={{ota.unit_n.l}}u ng={{ota.unit_n.ng}} m={{ota.sink.m}}
XMsk_n  fn   vctl VSS  VSS  sg13_lv_nmos w={{ota.unit_n.w}}u l={{ota.unit_n.l}}u ng={{ota.unit_n.ng}} m={{ota.sink.m}}

* cascodes; each pmos cascode sits in its own well, tied to its source
XMcn_p  outp gnp  fp   VSS  sg13_lv_nmos w={{ota.ncas.w}}u l={{ota.ncas.l}}u ng={{ota.ncas.ng}}
XMcn_n  outn gnn  fn   VSS  sg13_lv_nmos w={{ota.ncas.w}}u l={{ota.ncas.l}}u ng={{ota.ncas.ng}}
XMsr_p  spp  vbp  vdda vdda sg13_lv_pmos w={{ota.unit_p.w}}u l={{ota.unit_p.l}}u ng={{ota.unit_p.ng}} m={{ota.source.m}}
XMsr_n  spn  vbp  vdda vdda sg13_lv_pmos w={{ota.unit_p.w}}u l={{ota.unit_p.l}}u ng={{ota.unit_p.ng}} m={{ota.source.m}}
XMcp_p  outp gpp  spp  spp  sg13_lv_pmos w={{ota.pcas.w}}u l={{ota.pcas.l}}u ng={{ota.pcas.ng}}
XMcp_n  outn gpn  spn  spn  sg13_lv_pmos w={{ota.pcas.w}}u l={{ota.pcas.l}}u ng={{ota.pcas.ng}}

* boosters of the nmos cascodes: pmos, gate on the folding node
XMsw_a1 sa1  pd   VDD  VDD  sg13_lv_pmos w={{ota.pull_p.w}}u l={{ota.pull_p.l}}u ng=1
XMsw_a2 sa2  pd   VDD  VDD  sg13_lv_pmos w={{ota.pull_p.w}}u l={{ota.pull_p.l}}u ng=1
XMba_p  gnp  fp   sa1  VDD  sg13_lv_pmos w={{ota.boost_a.w}}u l={{ota.boost_a.l}}u ng=1
XMba_n  gnn  fn   sa2  VDD  sg13_lv_pmos w={{ota.boost_a.w}}u l={{ota.boost_a.l}}u ng=1
XMla_p  gnp  gla  VSS  VSS  sg13_lv_nmos w={{ota.load_a.w}}u l={{ota.load_a.l}}u ng=1
XMla_n  gnn  gla  VSS  VSS  sg13_lv_nmos w={{ota.load_a.w}}u l={{ota.load_a.l}}u ng=1

* replica of booster a: gate at the folding-node target
XMsw_a0 sa0  pd   VDD  VDD  sg13_lv_pmos w={{ota.pull_p.w}}u l={{ota.pull_p.l}}u ng=1
XMra    gla  vtf  sa0  VDD  sg13_lv_pmos w={{ota.boost_a.w}}u l={{ota.boost_a.l}}u ng=1
XMla_0  gla  gla  VSS  VSS  sg13_lv_nmos w={{ota.load_a.w}}u l={{ota.load_a.l}}u ng=1

* boosters of the pmos cascodes: nmos on a raised source level
XMbb_p  gpp  spp  bsb  VSS  sg13_lv_nmos w={{ota.boost_b.w}}u l={{ota.boost_b.l}}u ng=1
XMbb_n  gpn  spn  bsb  VSS  sg13_lv_nmos w={{ota.boost_b.w}}u l={{ota.boost_b.l}}u ng=1
XRbb    bsb  VSS  VSS rppd w={{ota.level_b.r_w}}u l={{ota.level_b.shared_l}}u b=0
XMsw_b  vdb  pd   VDD  VDD  sg13_lv_pmos w={{ota.pull_p.w}}u l={{ota.pull_p.l}}u ng=1
XMlb_p  gpp  glb  vdb  vdb  sg13_lv_pmos w={{ota.load_b.w}}u l={{ota.load_b.l}}u ng=1
XMlb_n  gpn  glb  vdb  vdb  sg13_lv_pmos w={{ota.load_b.w}}u l={{ota.load_b.l}}u ng=1

* replica of booster b: gate at the cascode-source target
XMrb    glb  vts  rsb  VSS  sg13_lv_nmos w={{ota.boost_b.w}}u l={{ota.boost_b.l}}u ng=1
XRrb    rsb  VSS  VSS rppd w={{ota.level_b.r_w}}u l={{ota.level_b.replica_l}}u b=0
XMlb_0  glb  glb  vdb  vdb  sg13_lv_pmos w={{ota.load_b.w}}u l={{ota.load_b.l}}u ng=1

* gate pulls to the off rails in power-down
XMpu_bp vbp  pd_b VDD  VDD  sg13_lv_pmos w={{ota.pull_p.w}}u l={{ota.pull_p.l}}u ng=1
XMpu_bc vbc  pd_b VDD  VDD  sg13_lv_pmos w={{ota.pull_p.w}}u l={{ota.pull_p.l}}u ng=1
XMpd_na na   pd   VSS  VSS  sg13_lv_nmos w={{ota.pull_n.w}}u l={{ota.pull_n.l}}u ng=1
XMpd_bn vbn  pd   VSS  VSS  sg13_lv_nmos w={{ota.pull_n.w}}u l={{ota.pull_n.l}}u ng=1
XMpd_tf vtf  pd   VSS  VSS  sg13_lv_nmos w={{ota.pull_n.w}}u l={{ota.pull_n.l}}u ng=1
XMpd_ts vts  pd   VSS  VSS  sg13_lv_nmos w={{ota.pull_n.w}}u l={{ota.pull_n.l}}u ng=1
XMpd_gp gnp  pd   VSS  VSS  sg13_lv_nmos w={{ota.pull_n.w}}u l={{ota.pull_n.l}}u ng=1
XMpd_gn gnn  pd   VSS  VSS  sg13_lv_nmos w={{ota.pull_n.w}}u l={{ota.pull_n.l}}u ng=1
XMpd_la gla  pd   VSS  VSS  sg13_lv_nmos w={{ota.pull_n.w}}u l={{ota.pull_n.l}}u ng=1
XMpd_qp gpp  pd   VSS  VSS  sg13_lv_nmos w={{ota.pull_n.w}}u l={{ota.pull_n.l}}u ng=1
XMpd_qn gpn  pd   VSS  VSS  sg13_lv_nmos w={{ota.pull_n.w}}u l={{ota.pull_n.l}}u ng=1

* reset register and nulling sequence
XR pd phi1 phi2 q2 rst hold hold_b halt halt_b aux aux_b VDD VSS ota_register

* switched-capacitor CMFB: Cc senses, Cs refreshes towards VCMO - vbn in phi2
XCc_p   vctl outp cap_cmim w={ {{cmfb.unit_side}}u*cmfb_scale } l={ {{cmfb.unit_side}}u*cmfb_scale } m={{cmfb.cc}}
XCc_n   vctl outn cap_cmim w={ {{cmfb.unit_side}}u*cmfb_scale } l={ {{cmfb.unit_side}}u*cmfb_scale } m={{cmfb.cc}}
XCs_p   csp_t csp_b cap_cmim w={ {{cmfb.unit_side}}u*cmfb_scale } l={ {{cmfb.unit_side}}u*cmfb_scale } m={{cmfb.cs}}
XCs_n   csn_t csn_b cap_cmim w={ {{cmfb.unit_side}}u*cmfb_scale } l={ {{cmfb.unit_side}}u*cmfb_scale } m={{cmfb.cs}}
XS1 csp_b VCMO ph2 ph2_b VDD VSS ota_switch
XS2 csp_t vbn  ph2 ph2_b VDD VSS ota_switch
XS3 csp_b outp ph1 ph1_b VDD VSS ota_switch
XS4 csp_t vctl ph1 ph1_b VDD VSS ota_switch
XS5 csn_b VCMO ph2 ph2_b VDD VSS ota_switch
XS6 csn_t vbn  ph2 ph2_b VDD VSS ota_switch
XS7 csn_b outn ph1 ph1_b VDD VSS ota_switch
XS8 csn_t vctl ph1 ph1_b VDD VSS ota_switch

* reset: control node to the sink bias, each output held at its level and
* each input at VCMI, so that no capacitor of the section is charged away
* from the state that the held levels give; the hold opens while the
* auxiliary pair nulls the offset
XS9  vctl vbn   hold hold_b VDD VSS ota_switch
XS10 outp holdp hold hold_b VDD VSS ota_hold
XS11 outn holdn hold hold_b VDD VSS ota_hold
XS12 inp  VCMI  rst q2 VDD VSS ota_switch
XS13 inn  VCMI  rst q2 VDD VSS ota_switch

* auxiliary pair on the pmos cascode sources, its gates stored from the
* outputs while the loop nulls; a half-unit source on each side supplies
* its tail current, so that the cascodes keep their current
XMx_p   spp  axp  xs   VSS  sg13_lv_nmos w={{ota.aux.w}}u l={{ota.aux.l}}u ng=1
XMx_n   spn  axn  xs   VSS  sg13_lv_nmos w={{ota.aux.w}}u l={{ota.aux.l}}u ng=1
XMx_t   xs   vbn  VSS  VSS  sg13_lv_nmos w={{ota.unit_n.w}}u l={{ota.unit_n.l}}u ng={{ota.unit_n.ng}} m={{ota.aux.tail_m}}
XMsx_p  spp  vbp  vdda vdda sg13_lv_pmos w={{ota.aux_source.w}}u l={{ota.aux_source.l}}u ng=1
XMsx_n  spn  vbp  vdda vdda sg13_lv_pmos w={{ota.aux_source.w}}u l={{ota.aux_source.l}}u ng=1
XCx_p   axp  VSS  cap_cmim w={{ota.aux.store_side}}u l={{ota.aux.store_side}}u m=1
XCx_n   axn  VSS  cap_cmim w={{ota.aux.store_side}}u l={{ota.aux.store_side}}u m=1
XS14 axp  outp  aux aux_b VDD VSS ota_switch
XS15 axn  outn  aux aux_b VDD VSS ota_switch
.ends ota
