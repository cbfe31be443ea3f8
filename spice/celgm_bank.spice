.subckt celgm_bank vdd vss vp run run_n s1 s2 s3 s4 s5 s6 s7 s8

* FEED
* Four MP1 fingers, so the copy follows MP1's density. Its drain sits at V(nr) plus the
* cut's drop, near MP1's drain at V(A).
Xpf1 fd vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; as MP1, four fingers
Xpf2 fd vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpf3 fd vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xpf4 fd vp vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xsp nr run_n fd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; cut, off in power-down
Xsn fd run nr vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; cut, keeps fd near 0.4 V

* REFERENCE
Xcr nr vc nr2 vss sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u   ; as sink cascode
Xnr nr2 nr vss vss sg13_lv_nmos w=6.8u l=3u as=2.312p ad=2.312p ps=14.28u pd=14.28u   ; as sink

* CASCODE BIAS
* The bottom device runs in triode at its gate's voltage and the narrow diode adds
* its own V_GS over the sink cascode's, so the sink sources sit at 0.21 to 0.36 V, clear
* of the bottom units' saturation when slow and hot.
Xhb hb run_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; cut
Xpb vc vp hb vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 5 uA, one MP1 finger
Xcb vc vc nb2 vss sg13_lv_nmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u   ; ten times the cascode density
Xnb nb2 nr vss vss sg13_lv_nmos w=2.2u l=3u as=0.748p ad=0.748p ps=5.08u pd=5.08u   ; triode, sets V(n1..n8)

* VNB FILTER
Xrf nr vnb vss rppd w=1u l=10u   ; 2.6 kOhm, 1.0 pA/rtHz at the output
Xcf1 vnb vss cap_cmim w=25u l=25u   ; 3.7 pF in four plates under 30 um
Xcf2 vnb vss cap_cmim w=25u l=25u
Xcf3 vnb vss cap_cmim w=25u l=25u
Xcf4 vnb vss cap_cmim w=25u l=25u

* POWER-DOWN
Xdn vnb run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; sink gates to vss
Xdc vc run_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; cascode gates to vss

* SINKS
* Bottom units at gm/ID 8 with 20.4 um2 each (sigma dI/I 0.7% a unit),
* cascodes at gm/ID 23.
Xc1 s1 vc n1 vss sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
Xn1 n1 vnb vss vss sg13_lv_nmos w=6.8u l=3u as=2.312p ad=2.312p ps=14.28u pd=14.28u
Xc2 s2 vc n2 vss sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
Xn2 n2 vnb vss vss sg13_lv_nmos w=6.8u l=3u as=2.312p ad=2.312p ps=14.28u pd=14.28u
Xc3 s3 vc n3 vss sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
Xn3 n3 vnb vss vss sg13_lv_nmos w=6.8u l=3u as=2.312p ad=2.312p ps=14.28u pd=14.28u
Xc4 s4 vc n4 vss sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
Xn4 n4 vnb vss vss sg13_lv_nmos w=6.8u l=3u as=2.312p ad=2.312p ps=14.28u pd=14.28u
Xc5 s5 vc n5 vss sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
Xn5 n5 vnb vss vss sg13_lv_nmos w=6.8u l=3u as=2.312p ad=2.312p ps=14.28u pd=14.28u
Xc6 s6 vc n6 vss sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
Xn6 n6 vnb vss vss sg13_lv_nmos w=6.8u l=3u as=2.312p ad=2.312p ps=14.28u pd=14.28u
Xc7 s7 vc n7 vss sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
Xn7 n7 vnb vss vss sg13_lv_nmos w=6.8u l=3u as=2.312p ad=2.312p ps=14.28u pd=14.28u
Xc8 s8 vc n8 vss sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
Xn8 n8 vnb vss vss sg13_lv_nmos w=6.8u l=3u as=2.312p ad=2.312p ps=14.28u pd=14.28u

.ends celgm_bank
