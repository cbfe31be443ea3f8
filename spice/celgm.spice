.subckt celgm vdd vss pd tsel3 tsel2 tsel1 tsel0 testi tail_i1 tail_i2 tail_q1 tail_q2 dac_i dac_q

* TEST SELECT AND POWER-DOWN
Xdecode vdd vss pd tsel3 tsel2 tsel1 tsel0 run run_n pin1 pin2 pin3 pin4 pin5 pin6 pin1_n pin2_n pin3_n pin4_n pin5_n pin6_n tst1 tst2 tst3 tst4 tst5 tst6 tst1_n tst2_n tst3_n tst4_n tst5_n tst6_n rep rep_n dump dump_n fwd fwd_n rev rev_n ref ref_n step step_n active active_n celgm_decode

* BIAS CORE AND ITS LOOP
Xcore vdd vss vp a b run run_n celgm_core
Xota vdd vss b a vp run run_n celgm_ota
Xstartup vdd vss vp a run run_n celgm_startup

* DISTRIBUTION
Xbank vdd vss vp run run_n s1 s2 s3 s4 s5 s6 s7 s8 celgm_bank
Xtest vdd vss vp testi tail_i1 tail_i2 tail_q1 tail_q2 dac_i dac_q s1 s2 s3 s4 s5 s6 s7 s8 run_n pin1 pin2 pin3 pin4 pin5 pin6 pin1_n pin2_n pin3_n pin4_n pin5_n pin6_n tst1 tst2 tst3 tst4 tst5 tst6 tst1_n tst2_n tst3_n tst4_n tst5_n tst6_n rep rep_n dump_n fwd fwd_n rev rev_n ref ref_n step step_n active active_n da db lev target vgt keep keep_n celgm_test
Xfollow vdd vss da db db lev keep celgm_follow
Xservo vdd vss lev s7 target vgt keep_n celgm_servo

* WIRE
Cw_vp vp vss 20f
Cw_run run vss 10f
Cw_run_n run_n vss 10f
.ends
