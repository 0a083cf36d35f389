* cap_arrays: synthetic extraction, cap_cmim units only, no wiring
.subckt cap_arrays cm_p_top cm_p_bot cm_n_top cm_n_bot cn_p_top cn_p_bot
+ cn_n_top cn_n_bot ch_p_top ch_p_bot ch_n_top ch_n_bot main_dummy cc_p_top
+ cc_p_bot cc_n_top cc_n_bot cs_p_top cs_p_bot cs_n_top cs_n_bot cmfb_dummy
X0 cm_p_top cm_p_bot cap_cmim w=12u l=12u
X1 ch_n_top ch_n_bot cap_cmim w=12u l=12u
X2 ch_p_top ch_p_bot cap_cmim w=12u l=12u
X3 cn_n_top cn_n_bot cap_cmim w=12u l=12u
X8 cm_p_top cm_p_bot cap_cm