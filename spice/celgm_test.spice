.subckt celgm_test vdd vss vp testi tail_i1 tail_i2 tail_q1 tail_q2 dac_i dac_q s1 s2 s3 s4 s5 s6 s7 s8 run_n
+ pin1 pin2 pin3 pin4 pin5 pin6 pin1_n pin2_n pin3_n pin4_n pin5_n pin6_n
+ tst1 tst2 tst3 tst4 tst5 tst6 tst1_n tst2_n tst3_n tst4_n tst5_n tst6_n
+ rep rep_n dump_n fwd fwd_n rev rev_n ref ref_n step step_n active active_n
+ da db lev target vgt keep keep_n
* No device here uses run or dump, so they are not ports; the layout has nothing to label them on.

* OUTPUT MUX
Xpin1n s1 pin1 tail_i1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.8p ad=1.8p ps=11.44u pd=11.44u   ; 10 mV at 37 uA slow and hot; its leakage from the pin sets most of the power-down current
Xpin1p s1 pin1_n tail_i1 vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u   ; carries the high pin levels at fast, two 8 um fingers
Xtst1n s1 tst1 testi vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst1p s1 tst1_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xpin2n s2 pin2 tail_i2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.8p ad=1.8p ps=11.44u pd=11.44u
Xpin2p s2 pin2_n tail_i2 vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xtst2n s2 tst2 testi vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst2p s2 tst2_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xpin3n s3 pin3 tail_q1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.8p ad=1.8p ps=11.44u pd=11.44u
Xpin3p s3 pin3_n tail_q1 vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xtst3n s3 tst3 testi vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst3p s3 tst3_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xpin4n s4 pin4 tail_q2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.8p ad=1.8p ps=11.44u pd=11.44u
Xpin4p s4 pin4_n tail_q2 vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xtst4n s4 tst4 testi vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst4p s4 tst4_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xpin5n s5 pin5 dac_i vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.8p ad=1.8p ps=11.44u pd=11.44u
Xpin5p s5 pin5_n dac_i vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xtst5n s5 tst5 testi vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst5p s5 tst5_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xpin6n s6 pin6 dac_q vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.8p ad=1.8p ps=11.44u pd=11.44u
Xpin6p s6 pin6_n dac_q vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u
Xtst6n s6 tst6 testi vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xtst6p s6 tst6_n testi vdd sg13_lv_pmos w=16u l=0.3u ng=2 as=2.88p ad=2.88p ps=17.44u pd=17.44u

* SINK DRAINS IN POWER-DOWN
Xs1off s1 run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; the pin switches open onto vss
Xs2off s2 run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xs3off s3 run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xs4off s4 run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xs5off s5 run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xs6off s6 run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
Xs7off s7 run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; power-down: the sinks' drains to vss, where the bank's sinks and the open switches leave them
Xs8off s8 run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdboff db run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; and drain B, which the follower leaves open

* STEP STRING
Xrt1 vgt vgb vss rppd w=2u l=5u   ; R_t, two units of R_S in parallel, R / 22
Xrt2 vgt vgb vss rppd w=2u l=5u
Xstepn vgb step s8 vss sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; same gate as the mux
Xstepp vgb step_n s8 vdd sg13_lv_pmos w=16u l=0.3u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xrefn s8 ref testi vss sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xrefp s8 ref_n testi vdd sg13_lv_pmos w=16u l=0.3u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* CODE 9 LOAD
* In code 9, s8 is read at TESTI and leaves the string. A copy of I_core takes its place on vgt,
* so the feed and the servo keep their working point and vgt does not dip when s8 rejoins.
* It hangs on vgt and not on vgb, because its leakage when hot would pass through R_t and
* add to the step.
Xloadpass ldg ref nf vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; gate line only
Xloadoff ldg ref_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; off outside code 9
* The load is made of nd's own unit, and of seven rather than eight, because each copy's drain sits
* about 0.4 V above nd's and carries 5 to 20% more. Wider copies carried 1.4 I_core when slow and
* cold, which left the servo's shunt next to no current and its loop without margin.
Xload1 vgt ldg vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; nd's unit
Xload2 vgt ldg vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xload3 vgt ldg vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xload4 vgt ldg vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xload5 vgt ldg vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xload6 vgt ldg vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xload7 vgt ldg vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* GATE BIAS
* A single VP finger runs at all times into a local NMOS diode, so that no VP finger is
* switched as the test block wakes. A switched NMOS copy drives a PMOS diode on its own gate
* line, and twelve fingers copy it into vgt at 1.5 I_core, of which the step string takes
* I_core. The servo sinks the rest and so sets the gate level that puts the pair's tail at
* seven twelfths of drain A, 0.33 V under it.
Xcopy nf vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; I_core / 8, the only VP finger here, never switched; VP at vdd cuts it in PD
Xnd nf nf vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; moderate inversion at 2 to 5 uA
Xnfoff nf run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; power-down: the diode to vss
Xnm1 pg nf nsw vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; three copies, 3 I_core / 8
Xnm2 pg nf nsw vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnm3 pg nf nsw vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnsw nsw keep vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; idle cut, a few mV at 14 uA
Xnswup nsw keep vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; idle: the copies' sources to vdd, so they neither float nor leak
Xpgoff pg keep vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; idle: gate line to vdd
Xpg1 pg pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; diode, three fingers at the old feed's density
Xpg2 pg pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpg3 pg pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed1 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; twelve fingers, 1.5 I_core
Xfeed2 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed3 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed4 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed5 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed6 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed7 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed8 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed9 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed10 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed11 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfeed12 vgt pg vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* IDLE LEVEL
* While idle, vgt sits at vdd and carries the step string's I_core, and the pair runs as a
* follower from drain A, so s7 and s8 stay saturated with no current of their own. The
* feed and the servo take vgt over once late rises, and the servo then walks the tail down
* with the falling target. On idling, the target rises first and the servo walks the tail
* up until vgt meets vdd, before this switch closes again.
Xvgtcut vgttop run_n vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; cut in power-down, long because a short PMOS leaked more when fast and hot
Xvgtup vgt late vgttop vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 37 uA at slow and hot with a few mV across
Xvgtoff vgt run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; power-down: vgt and vgb to vss, so no switch on them leaks
Xvgttopoff vgttop run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; and the node between the two switches above

* LINGER
* keep rises with active and falls about 1.3 us after it, so the feed and the servo stay on
* while the rising target takes vgt up to vdd.
Xstayon stay active_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; charges in a few ns
* Each 150 um resistor is drawn as four 37.5 um units in series, so that they stand upright in the
* divider's row, and the 2 pF as four 18 um plates, because Magic allows 30 um a side.
Xstayr1_1 stay stay1 vss rhigh w=0.5u l=37.5u   ; 980 kOhm with 2 pF into active, about 1.3 us to the inverter's threshold
Xstayr1_2 stay1 stay2 vss rhigh w=0.5u l=37.5u
Xstayr1_3 stay2 stay3 vss rhigh w=0.5u l=37.5u
Xstayr1_4 stay3 staymid vss rhigh w=0.5u l=37.5u
Xstayr2_1 staymid stay5 vss rhigh w=0.5u l=37.5u
Xstayr2_2 stay5 stay6 vss rhigh w=0.5u l=37.5u
Xstayr2_3 stay6 stay7 vss rhigh w=0.5u l=37.5u
Xstayr2_4 stay7 active vss rhigh w=0.5u l=37.5u
Xstayc_1 stay vss cap_cmim w=18u l=18u   ; 2 pF in all
Xstayc_2 stay vss cap_cmim w=18u l=18u
Xstayc_3 stay vss cap_cmim w=18u l=18u
Xstayc_4 stay vss cap_cmim w=18u l=18u
Xkeepn1 keep_n stay vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum inverters, they drive a few gates
Xkeepp1 keep_n stay vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xkeepn2 keep keep_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xkeepp2 keep keep_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* START DELAY
* late rises 0.3 to 0.6 us after keep, once the feed carries the string, and falls with it.
Xdelayr_1 keep delay1 vss rhigh w=0.5u l=37.5u   ; 490 kOhm with 1 pF, 0.3 to 0.6 us, in four units as the linger's
Xdelayr_2 delay1 delay2 vss rhigh w=0.5u l=37.5u
Xdelayr_3 delay2 delay3 vss rhigh w=0.5u l=37.5u
Xdelayr_4 delay3 delay vss rhigh w=0.5u l=37.5u
Xdelayc delay vss cap_cmim w=26u l=26u   ; 1 pF
Xdelayoff delay keep_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; clears in a few ns
Xlaten1 late_n delay vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum inverters, they drive a few gates
Xlatep1 late_n delay vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlaten2 late late_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlatep2 late late_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TAIL TARGET
* About 1.3 MOhm, so the 1.3 kOhm of the tester and the switch take 0.1% of I7 - I8
* as the divider's current follows drain A between codes 7 and 8. While idle the bottom is
* open and the target sits at drain A, which is then at vdd. On waking it falls to seven
* twelfths of drain A with 2 pF, and the servo takes the tail over once the target
* crosses it. In code 9, drain A is at vdd and the target is three eighths of it, so vgt
* stays near its level in codes 7 and 8 and s8 does not jump when it rejoins vgb.
Xdiv1 da div1 vss rhigh w=0.5u l=35u   ; 110 kOhm a unit, the target five units above vss
Xdiv2 div1 div2 vss rhigh w=0.5u l=35u
Xdiv3 div2 div3 vss rhigh w=0.5u l=35u
Xdiv4 div3 div4 vss rhigh w=0.5u l=35u
Xdiv5 div4 target vss rhigh w=0.5u l=35u
Xdiv6 target div6 vss rhigh w=0.5u l=35u
Xdiv7 div6 div7 vss rhigh w=0.5u l=35u
Xdiv8 div7 div8 vss rhigh w=0.5u l=35u
Xdiv9 div8 div9 vss rhigh w=0.5u l=35u
Xdiv10 div9 div10 vss rhigh w=0.5u l=35u
Xdiv11 div10 div11 vss rhigh w=0.5u l=35u
Xdiv12 div11 divbot vss rhigh w=0.5u l=35u
Xdivcut divbot active vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; a few kOhm against the divider's 1.3 MOhm
Xdivpd divbot run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; power-down: the divider and drain A to vss
Xcodenine div8 ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; code 9: three eighths of drain A
Xtargetc_1 target vss cap_cmim w=18u l=18u   ; 2 pF with the divider's 320 kOhm, four plates as the linger's
Xtargetc_2 target vss cap_cmim w=18u l=18u
Xtargetc_3 target vss cap_cmim w=18u l=18u
Xtargetc_4 target vss cap_cmim w=18u l=18u

* AMPLIFIER BIAS
* A resistor from the supply, not a VP copy, because switching VP fingers on and off
* moves VP and with it every output.
Xbiascut biastop keep_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; cut while idle, a few mV at 5 uA
Xbiasr1 biastop biasmid vss rhigh w=0.5u l=20u   ; 130 kOhm in all, about 5 uA at typical
Xbiasr2 biasmid lev vss rhigh w=0.5u l=20u
Xlevel lev lev vss vss sg13_lv_nmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u   ; as the follower's tail
Xlevoff lev keep_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; idle: tails off

.ends celgm_test
