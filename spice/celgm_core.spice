.subckt celgm_core vdd vss vp a b run run_n

* POWER-DOWN CUT
Xmf foot run vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; short foot, 4 mV under M1 and R_S alike
Xmvp vp run vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; VP to vdd in power-down
Xma a run_n foot vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; M1 and M2 off in power-down, behind the foot

* PMOS SOURCES
Xmp1 a vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; gm/ID 6 at 20 uA, low noise
Xmp2 b vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; equal to MP1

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
Xcc vp nz cap_cmim w=36u l=36u   ; 2 pF, crossover near 3 MHz
Xrz nz b vss rppd w=1u l=150u   ; 39 kOhm, near 1/gm of the B path, cancels the right-half-plane zero

* WIRE
Cw_a a vss 5f
Cw_b b vss 5f
Cw_vp vp vss 5f
Cw_s s vss 5f
Cw_foot foot vss 5f
Cw_nz nz vss 3f
Cw_r1 r1 vss 1f
Cw_r2 r2 vss 1f
Cw_r3 r3 vss 1f
Cw_r4 r4 vss 1f
Cw_r5 r5 vss 1f
Cw_r6 r6 vss 1f
Cw_r7 r7 vss 1f
Cw_r8 r8 vss 1f
Cw_r9 r9 vss 1f
.ends
