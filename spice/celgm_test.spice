.subckt celgm_test vdd vss vp testi tail_i1 tail_i2 tail_q1 tail_q2 dac_i dac_q s1 s2 s3 s4 s5 s6 s7 s8 run run_n
+ pin1 pin2 pin3 pin4 pin5 pin6 pin1_n pin2_n pin3_n pin4_n pin5_n pin6_n
+ tst1 tst2 tst3 tst4 tst5 tst6 tst1_n tst2_n tst3_n tst4_n tst5_n tst6_n
+ rep rep_n dump dump_n fwd fwd_n rev rev_n ref ref_n step step_n

* OUTPUT MUX
Xpin1n s1 pin1 tail_i1 vss sg13_lv_nmos w=20u l=0.13u ng=2 as=3.6p ad=3.6p ps=21.44u pd=21.44u   ; 5 mV at 37 uA slow and hot, the shortest L leaks least (70 nA fast and hot)
Xpin1p s1 pin1_n tail_i1 vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u   ; carries the high pin levels at fast, two 8 um fingers
Xtst1n s1 tst1 testi vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst1p s1 tst1_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xpin2n s2 pin2 tail_i2 vss sg13_lv_nmos w=20u l=0.13u ng=2 as=3.6p ad=3.6p ps=21.44u pd=21.44u
Xpin2p s2 pin2_n tail_i2 vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xtst2n s2 tst2 testi vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst2p s2 tst2_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xpin3n s3 pin3 tail_q1 vss sg13_lv_nmos w=20u l=0.13u ng=2 as=3.6p ad=3.6p ps=21.44u pd=21.44u
Xpin3p s3 pin3_n tail_q1 vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xtst3n s3 tst3 testi vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst3p s3 tst3_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xpin4n s4 pin4 tail_q2 vss sg13_lv_nmos w=20u l=0.13u ng=2 as=3.6p ad=3.6p ps=21.44u pd=21.44u
Xpin4p s4 pin4_n tail_q2 vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xtst4n s4 tst4 testi vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst4p s4 tst4_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xpin5n s5 pin5 dac_i vss sg13_lv_nmos w=20u l=0.13u ng=2 as=3.6p ad=3.6p ps=21.44u pd=21.44u
Xpin5p s5 pin5_n dac_i vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xtst5n s5 tst5 testi vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst5p s5 tst5_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xpin6n s6 pin6 dac_q vss sg13_lv_nmos w=20u l=0.13u ng=2 as=3.6p ad=3.6p ps=21.44u pd=21.44u
Xpin6p s6 pin6_n dac_q vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xtst6n s6 tst6 testi vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst6p s6 tst6_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u

* REPLICA PAIR
* Each side is the replica device, five units at 2 uA a unit.
Xpaira_1 da ga s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpaira_2 da ga s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpaira_3 da ga s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpaira_4 da ga s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpaira_5 da ga s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpairb_1 db gb s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpairb_2 db gb s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpairb_3 db gb s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpairb_4 db gb s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpairb_5 db gb s7 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xrepn da rep testi vss sg13_lv_nmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u   ; twice the mux, so drain A sits close to TESTI
Xrepp da rep_n testi vdd sg13_lv_pmos w=32u l=0.3u ng=4 as=5.12p ad=5.12p ps=34.28u pd=34.28u

* DUMMY LOAD
* Drain A goes to vdd through a short switch while it is not read. Drain B follows
* drain A, so while codes 7 and 8 are read both drains sit at TESTI and move together,
* and the pair splits its tail as the modulator's pairs do with their drains held.
Xdumpa da dump_n vdd vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 25 mV drop at 10 uA, short to cut in PD
Xfollow vdd vss da db db lev run run_n celgm_follow

* POLARITY
Xfwdan ga fwd vgt vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; no DC current, small
Xfwdap ga fwd_n vgt vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; carries the high gate levels at slow
Xfwdbn gb fwd vgb vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfwdbp gb fwd_n vgb vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrevan ga rev vgb vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrevap ga rev_n vgb vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrevbn gb rev vgt vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrevbp gb rev_n vgt vdd sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xgateaoff ga run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; holds the pair gates low in PD
Xgateboff gb run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STEP STRING
* The step current also drops 0.5 I R_S across R_x, above the pair's gates. I R_S grows
* with temperature and inversion level where the level diode's V_GS falls, and the two
* together keep the pair's tail within 0.38 to 0.50 V over the corners.
Xrx1 top rx1 vss rppd w=2u l=5u   ; R_x, five units of R_S
Xrx2 rx1 rx2 vss rppd w=2u l=5u
Xrx3 rx2 rx3 vss rppd w=2u l=5u
Xrx4 rx3 rx4 vss rppd w=2u l=5u
Xrx5 rx4 vgt vss rppd w=2u l=5u
Xrt1 vgt vgb vss rppd w=2u l=5u   ; R_t, two units of R_S in parallel, R / 22
Xrt2 vgt vgb vss rppd w=2u l=5u
Xstepn vgb step s8 vss sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; same gate as the mux
Xstepp vgb step_n s8 vdd sg13_lv_pmos w=16u l=0.3u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xrefn s8 ref testi vss sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xrefp s8 ref_n testi vdd sg13_lv_pmos w=16u l=0.3u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* GATE BIAS
* Eight MP1 fingers give about 40 uA, of which the step string takes 20 uA. The rest runs
* in three replica units at about three times the pair's density and in the level diode.
Xfeed1 top vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; one MP1 finger, 5 uA
Xfeed2 top vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed3 top vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed4 top vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed5 top vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed6 top vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed7 top vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed8 top vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xbias1 top top lev vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; replica unit
Xbias2 top top lev vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xbias3 top top lev vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xlevel lev lev cut vss sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xcut cut run vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; short cut for PD, under 10 mV drop

* WIRE
Cw_top top vss 5f
Cw_vgt vgt vss 5f
Cw_vgb vgb vss 5f
Cw_ga ga vss 5f
Cw_gb gb vss 5f
Cw_da da vss 5f
Cw_db db vss 5f
Cw_lev lev vss 3f
Cw_cut cut vss 2f
.ends celgm_test
