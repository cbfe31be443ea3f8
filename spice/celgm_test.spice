.subckt celgm_test vdd vss vp testi tail_i1 tail_i2 tail_q1 tail_q2 dac_i dac_q s1 s2 s3 s4 s5 s6 s7 s8 run run_n
+ pin1 pin2 pin3 pin4 pin5 pin6 pin1_n pin2_n pin3_n pin4_n pin5_n pin6_n
+ tst1 tst2 tst3 tst4 tst5 tst6 tst1_n tst2_n tst3_n tst4_n tst5_n tst6_n
+ rep rep_n dump dump_n fwd fwd_n rev rev_n ref ref_n step step_n

* OUTPUT MUX
Xpin1n s1 pin1 tail_i1 vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 20 uA at 35 mV worst drop, ss -40 C
Xpin1p s1 pin1_n tail_i1 vdd sg13_lv_pmos w=16u l=0.3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ twice the NMOS for the weaker hole mobility
Xtst1n s1 tst1 testi vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst1p s1 tst1_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xpin2n s2 pin2 tail_i2 vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xpin2p s2 pin2_n tail_i2 vdd sg13_lv_pmos w=16u l=0.3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xtst2n s2 tst2 testi vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst2p s2 tst2_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xpin3n s3 pin3 tail_q1 vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xpin3p s3 pin3_n tail_q1 vdd sg13_lv_pmos w=16u l=0.3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xtst3n s3 tst3 testi vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst3p s3 tst3_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xpin4n s4 pin4 tail_q2 vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xpin4p s4 pin4_n tail_q2 vdd sg13_lv_pmos w=16u l=0.3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xtst4n s4 tst4 testi vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst4p s4 tst4_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xpin5n s5 pin5 dac_i vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xpin5p s5 pin5_n dac_i vdd sg13_lv_pmos w=16u l=0.3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xtst5n s5 tst5 testi vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst5p s5 tst5_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xpin6n s6 pin6 dac_q vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xpin6p s6 pin6_n dac_q vdd sg13_lv_pmos w=16u l=0.3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xtst6n s6 tst6 testi vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst6p s6 tst6_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* REPLICA PAIR
XpairA da ga s7 vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ replica unit
XpairB db gb s7 vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xrepn da rep testi vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same gate as the mux
Xrepp da rep_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* DUMMY LOAD
* The dummy load is vdd through a short PMOS switch. A PMOS diode (10 um / 2 um) left drain B
* 11 mV above the tail at the slow corner, and the switch also cuts the pair's path in power-down.
Xdumpa da dump_n vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 25 mV drop at 10 uA, short to cut in PD
Xdumpb db run_n vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as dump A

* POLARITY
Xfwdan ga fwd vgt vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ no DC current, small
Xfwdap ga fwd_n vgt vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries the high gate levels at slow
Xfwdbn gb fwd vgb vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfwdbp gb fwd_n vgb vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrevan ga rev vgb vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrevap ga rev_n vgb vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrevbn gb rev vgt vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrevbp gb rev_n vgt vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xgateaoff ga run_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum width, holds the pair gates low in PD
Xgateboff gb run_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STEP STRING
XRt vgt vgb vss rppd w=2u l=5u $ R_t, one R_S unit, 13.6 mV step
Xstepn vgb step s8 vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same gate as the mux
Xstepp vgb step_n s8 vdd sg13_lv_pmos w=16u l=0.3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xrefn s8 ref testi vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xrefp s8 ref_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* GATE BIAS
* Two feed units leave about 20 uA for the stack beside the step current. At the slow corner
* the feed gets only 0.13 V and gives 15 uA a unit, and the stack takes the shortfall.
Xfeed1 vgt vp vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ MP1 copy, 20 uA
Xfeed2 vgt vp vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xbias1 vgt vgt lev vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ replica unit, one pair V_GS above the level
Xbias2 vgt vgt lev vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xlevel lev lev cut vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ sets the tail near 0.39 V at slow and fast
Xcut cut run vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ short cut for PD, under 10 mV drop

* WIRING
Cvgt vgt vss 5f $ wire
Cvgb vgb vss 5f $ wire
Cga ga vss 3f $ wire
Cgb gb vss 3f $ wire
Cda da vss 5f $ wire
Cdb db vss 3f $ wire
Clev lev vss 3f $ wire
Ccut cut vss 2f $ wire
.ends celgm_test
