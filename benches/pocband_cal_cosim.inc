.subckt pocband_cal_cosim vdd clk rst_n cal_start cmp t0 t1 t2 t3 cmp_en cal_done cal_low cal_high

* inputs taken relative to the supply, so the threshold stays at vdd/2 while it ramps
b_clk clk_ratio 0 v = v(clk) / max(v(vdd), 0.1)
b_rst rst_ratio 0 v = v(rst_n) / max(v(vdd), 0.1)
b_start start_ratio 0 v = v(cal_start) / max(v(vdd), 0.1)
b_cmp cmp_ratio 0 v = v(cmp) / max(v(vdd), 0.1)
a_in [clk_ratio rst_ratio start_ratio cmp_ratio] [clk_d rst_d start_d cmp_d] cal_in
.model cal_in adc_bridge in_low = 0.5 in_high = 0.5 rise_delay = 50p fall_delay = 50p

* ports map in declaration order, vectors msb first
a_logic [clk_d rst_d start_d cmp_d] [t3_d t2_d t1_d t0_d cmp_en_d cal_done_d cal_low_d cal_high_d] cal_logic
.model cal_logic d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/pocband_cal.vvp"] delay = 200p

* outputs swing from 0 to the supply through 1 kOhm
a_out [t3_d t2_d t1_d t0_d cmp_en_d cal_done_d cal_low_d cal_high_d]
+ [t3_level t2_level t1_level t0_level cmp_en_level cal_done_level cal_low_level cal_high_level] cal_out
.model cal_out dac_bridge out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 500p t_fall = 500p
b_t0 t0_drive 0 v = v(vdd) * v(t0_level)
b_t1 t1_drive 0 v = v(vdd) * v(t1_level)
b_t2 t2_drive 0 v = v(vdd) * v(t2_level)
b_t3 t3_drive 0 v = v(vdd) * v(t3_level)
b_cmp_en cmp_en_drive 0 v = v(vdd) * v(cmp_en_level)
b_cal_done cal_done_drive 0 v = v(vdd) * v(cal_done_level)
b_cal_low cal_low_drive 0 v = v(vdd) * v(cal_low_level)
b_cal_high cal_high_drive 0 v = v(vdd) * v(cal_high_level)
r_t0 t0_drive t0 1k
r_t1 t1_drive t1 1k
r_t2 t2_drive t2 1k
r_t3 t3_drive t3 1k
r_cmp_en cmp_en_drive cmp_en 1k
r_cal_done cal_done_drive cal_done 1k
r_cal_low cal_low_drive cal_low 1k
r_cal_high cal_high_drive cal_high 1k

.ends pocband_cal_cosim
