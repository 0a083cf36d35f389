* cap_small: synthetic extraction with wiring, a floating wire and the substrate
.subckt cap_small cm_p_top cm_p_bot cm_n_top cm_n_bot cn_p_top cn_p_bot
+ cn_n_top cn_n_bot ch_p_top ch_p_bot ch_n_top ch_n_bot main_dummy
X0 cm_p_top cm_p_bot cap_cmim w=12u l=12u
X1 ch_n_top ch_n_bot cap_cmim w=12u l=12u
X2 ch_p_top ch_p_bot cap_cmim w=12u l=12u
X3 cn_n_top cn_n_bot cap_cmim w=12u l=12u
X4 cn_p_top cn_p_bot cap_cmim w=12u l=12u
X5 cm_n_top cm_n_bot cap_cmim w=12u l=12u
X6 cm_n_top cm_n_bot cap_cmim w=12u l=12u
X7 cm_p_top cm_p_bot cap_cmim w=12u l=12u
Cw0 cm_p_top cm_p_bot 3.1e-16
Cw1 cn_p_top cn_p_bot 1.7e-16
Cw2 cn_p_top wire1 2e-15
Cw3 wire1 ch_p_bot 1e-15
Cw4 cm_p_bot sub! 5e-15
Cw5 cm_n_top cm_p_bot 4e-16
Cw6 cn_n_top sub! 3e-15
Cw7 cm_n_top cn_n_top 2.5e-16
Cw8 ch_n_top main_dummy 6e-16
.ends cap_small
