.subckt celgm_core vdd vss vp a b run run_n

* POWER-DOWN CUT
Xmf foot run vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; short foot, 4 mV under M1 and R_S alike
Xmvp vp run vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; VP to vdd in power-down
Xma a run_n foot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; M1 and M2 off in power-down, behind the foot

* PMOS SOURCES
Xmp1_1 a vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; four fingers, 36 uA at V_SG 0.57 V when slow and hot
Xmp1_2 a vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_3 a vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_4 a vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp2_1 b vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp2_2 b vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp2_3 b vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp2_4 b vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* M1, TWO REPLICA UNITS
Xm1_1 a a foot vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u   ; replica unit, IC about 11 at 10 uA
Xm1_2 a a foot vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* M2, K = 8
Xm2_1 b a s vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm2_2 b a s vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm2_3 b a s vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm2_4 b a s vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm2_5 b a s vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm2_6 b a s vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm2_7 b a s vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm2_8 b a s vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm2_9 b a s vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm2_10 b a s vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm2_11 b a s vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm2_12 b a s vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm2_13 b a s vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm2_14 b a s vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm2_15 b a s vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm2_16 b a s vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* R_S, TEN RPPD UNITS
Xrs1 s r1 vss rppd w=2u l=5u
Xrs2 r1 r2 vss rppd w=2u l=5u
Xrs3 r2 r3 vss rppd w=2u l=5u
Xrs4 r3 r4 vss rppd w=2u l=5u
Xrs5 r4 r5 vss rppd w=2u l=5u
Xrs6 r5 r6 vss rppd w=2u l=5u
Xrs7 r6 r7 vss rppd w=2u l=5u
Xrs8 r7 r8 vss rppd w=2u l=5u
Xrs9 r8 r9 vss rppd w=2u l=5u
Xrs10 r9 foot vss rppd w=2u l=5u

* MILLER COMPENSATION, VP TO B
Xcc1 vp nz cap_cmim w=22u l=22u   ; 3 pF in four plates under 30 um, crossover near 2.3 MHz
Xcc2 vp nz cap_cmim w=22u l=22u
Xcc3 vp nz cap_cmim w=22u l=22u
Xcc4 vp nz cap_cmim w=22u l=22u
Xrz nz b vss rppd w=1u l=150u   ; 39 kOhm, moves the right-half-plane zero into the left half
.ends
