* cap_arrays: synthetic extraction, cap_cmim units only, no wiring
.subckt cap_arrays cm_p_top cm_p_bot cm_n_top cm_n_bot cn_p_top cn_p_bot
+ cn_n_top cn_n_bot ch_p_top ch_p_bot ch_n_top ch_n_bot main_dummy cc_p_top
+ cc_p_bot cc_n_top cc_n_bot cs_p_top cs_p_bot cs_n_top cs_n_bot cmfb_dummy
X0 cm_p_top cm_p_bot cap_cmim w=12u l=12u
X1 ch_n_top ch_n_bot cap_cmim w=12u l=12u
X2 ch_p_top ch_p_bot cap_cmim w=12u l=12u
X3 cn_n_top cn_n_bot cap_cmim w=12u l=12u
X4 cn_p_top cn_p_bot cap_cmim w=12u l=12u
X5 cm_n_top cm_n_bot cap_cmim w=12u l=12u
X6 cm_p_top cm_p_bot cap_cmim w=12u l=12u
X7 cm_p_top cm_p_bot cap_cmim w=12u l=12u
X8 ch_n_top ch_n_bot cap_cmim w=12u l=12u
X9 ch_p_top ch_p_bot cap_cmim w=12u l=12u
X10 cn_n_top cn_n_bot cap_cmim w=12u l=12u
X11 cn_p_top cn_p_bot cap_cmim w=12u l=12u
X12 cm_n_top cm_n_bot cap_cmim w=12u l=12u
X13 cm_p_top cm_p_bot cap_cmim w=12u l=12u
X14 cm_p_top cm_p_bot cap_cmim w=12u l=12u
X15 ch_n_top ch_n_bot cap_cmim w=12u l=12u
X16 ch_p_top ch_p_bot cap_cmim w=12u l=12u
X17 cn_n_top cn_n_bot cap_cmim w=12u l=12u
X18 cn_p_top cn_p_bot cap_cmim w=12u l=12u
X19 cm_n_top cm_n_bot cap_cmim w=12u l=12u
X20 cm_p_top cm_p_bot cap_cmim w=12u l=12u
X21 cm_p_top cm_p_bot cap_cmim w=12u l=12u
X22 ch_n_top ch_n_bot cap_cmim w=12u l=12u
X23 ch_p_top ch_p_bot cap_cmim w=12u l=12u
X24 cn_n_top cn_n_bot cap_cmim w=12u l=12u
X25 cn_p_top cn_p_bot cap_cmim w=12u l=12u
X26 cm_n_top cm_n_bot cap_cmim w=12u l=12u
X27 cm_p_top cm_p_bot cap_cmim w=12u l=12u
X28 cm_p_top cm_p_bot cap_cmim w=12u l=12u
X29 ch_n_top ch_n_bot cap_cmim w=12u l=12u
X30 ch_p_top ch_p_bot cap_cmim w=12u l=12u
X31 cn_n_top cn_n_bot cap_cmim w=12u l=12u
X32 cn_p_top cn_p_bot cap_cmim w=12u l=12u
X33 cm_n_top cm_n_bot cap_cmim w=12u l=12u
X34 cm_n_top cm_n_bot cap_cmim w=12u l=12u
X35 cm_p_top cm_p_bot cap_cmim w=12u l=12u
X36 ch_n_top ch_n_bot cap_cmim w=12u l=12u
X37 ch_p_top ch_p_bot cap_cmim w=12u l=12u
X38 cn_n_top cn_n_bot cap_cmim w=12u l=12u
X39 cn_p_top cn_p_bot cap_cmim w=12u l=12u
X40 cm_n_top cm_n_bot cap_cmim w=12u l=12u
X41 cm_n_top cm_n_bot cap_cmim w=12u l=12u
X42 cm_p_top cm_p_bot cap_cmim w=12u l=12u
X43 ch_n_top ch_n_bot cap_cmim w=12u l=12u
X44 ch_p_top ch_p_bot cap_cmim w=12u l=12u
X45 cn_n_top cn_n_bot cap_cmim w=12u l=12u
X46 cn_p_top cn_p_bot cap_cmim w=12u l=12u
X47 cm_n_top cm_n_bot cap_cmim w=12u l=12u
X48 cm_n_top cm_n_bot cap_cmim w=12u l=12u
X49 cm_p_top cm_p_bot cap_cmim w=12u l=12u
X50 ch_n_top ch_n_bot cap_cmim w=12u l=12u
X51 ch_p_top ch_p_bot cap_cmim w=12u l=12u
X52 cn_n_top cn_n_bot cap_cmim w=12u l=12u
X53 cn_p_top cn_p_bot cap_cmim w=12u l=12u
X54 cm_n_top cm_n_bot cap_cmim w=12u l=12u
X55 cm_n_top cm_n_bot cap_cmim w=12u l=12u
X56 cm_p_top cm_p_bot cap_cmim w=12u l=12u
X57 ch_n_top ch_n_bot cap_cmim w=12u l=12u
X58 ch_p_top ch_p_bot cap_cmim w=12u l=12u
X59 cn_n_top cn_n_bot cap_cmim w=12u l=12u
X60 cn_p_top cn_p_bot cap_cmim w=12u l=12u
X61 cm_n_top cm_n_bot cap_cmim w=12u l=12u
X62 cm_n_top cm_n_bot cap_cmim w=12u l=12u
X63 cm_p_top cm_p_bot cap_cmim w=12u l=12u
X64 cc_p_top cc_p_bot cap_cmim w=10u l=10u
X65 cc_n_top cc_n_bot cap_cmim w=10u l=10u
X66 cs_n_top cs_n_bot cap_cmim w=10u l=10u
X67 cc_n_top cc_n_bot cap_cmim w=10u l=10u
X68 cs_n_top cs_n_bot cap_cmim w=10u l=10u
X69 cc_p_top cc_p_bot cap_cmim w=10u l=10u
X70 cs_p_top cs_p_bot cap_cmim w=10u l=10u
X71 cc_p_top cc_p_bot cap_cmim w=10u l=10u
X72 cs_p_top cs_p_bot cap_cmim w=10u l=10u
X73 cs_n_top cs_n_bot cap_cmim w=10u l=10u
X74 cc_n_top cc_n_bot cap_cmim w=10u l=10u
X75 cs_n_top cs_n_bot cap_cmim w=10u l=10u
X76 cc_n_top cc_n_bot cap_cmim w=10u l=10u
X77 cs_p_top cs_p_bot cap_cmim w=10u l=10u
X78 cc_p_top cc_p_bot cap_cmim w=10u l=10u
X79 cs_p_top cs_p_bot cap_cmim w=10u l=10u
.ends cap_arrays
