.subckt celgm_bank vdd vss vp run run_n s1 s2 s3 s4 s5 s6 s7 s8

* FEED
* Copy error against MP1 (drain at 0.4 V), simulated with the diode fixture:
* -0.10% typ, -0.42% slow, +0.02% fast. Its drain sits at V(nr) plus the
* gate's drop (0.43 V typ, 0.50 V slow, 0.39 V fast).
XPF fd vp vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; MP1 geometry
XSP nr run_n fd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; cut, off in power-down
XSN fd run nr vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; cut, keeps fd near 0.4 V

* REFERENCE
XCR nr vc nr2 vss sg13_lv_nmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u  ; as sink cascode
XNR nr2 nr vss vss sg13_lv_nmos w=6.8u l=3u ng=1 as=2.312p ad=2.312p ps=14.28u pd=14.28u  ; as sink

* CASCODE BIAS
* The bottom device runs in triode at its gate's voltage and the narrow
* diode adds a few U_T, so the sink sources sit near 0.25 V at every corner.
XHB hb run_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; cut
XPB vc vp hb vdd sg13_lv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; 5 uA
XCB vc vc nb2 vss sg13_lv_nmos w=1.9u l=0.5u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u  ; 4x cascode density
XNB nb2 nr vss vss sg13_lv_nmos w=2.2u l=3u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u  ; triode, sets V(n1..n8)

* VNB FILTER
XRF nr vnb vss rppd w=1u l=10u  ; 2.6 kOhm, 1.0 pA/rtHz at the output
XCF vnb vss cap_cmim w=50u l=50u  ; 3.7 pF

* POWER-DOWN
XDN vnb run_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; sink gates to vss
XDC vc run_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; cascode gates to vss

* SINKS
* Bottom units at gm/ID 8 with 20.4 um2 each (sigma dI/I 0.7% a unit),
* cascodes at gm/ID 23.
XC1 s1 vc n1 vss sg13_lv_nmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XN1 n1 vnb vss vss sg13_lv_nmos w=6.8u l=3u ng=1 as=2.312p ad=2.312p ps=14.28u pd=14.28u
XC2 s2 vc n2 vss sg13_lv_nmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XN2 n2 vnb vss vss sg13_lv_nmos w=6.8u l=3u ng=1 as=2.312p ad=2.312p ps=14.28u pd=14.28u
XC3 s3 vc n3 vss sg13_lv_nmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XN3 n3 vnb vss vss sg13_lv_nmos w=6.8u l=3u ng=1 as=2.312p ad=2.312p ps=14.28u pd=14.28u
XC4 s4 vc n4 vss sg13_lv_nmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XN4 n4 vnb vss vss sg13_lv_nmos w=6.8u l=3u ng=1 as=2.312p ad=2.312p ps=14.28u pd=14.28u
XC5 s5 vc n5 vss sg13_lv_nmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XN5 n5 vnb vss vss sg13_lv_nmos w=6.8u l=3u ng=1 as=2.312p ad=2.312p ps=14.28u pd=14.28u
XC6 s6 vc n6 vss sg13_lv_nmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XN6 n6 vnb vss vss sg13_lv_nmos w=6.8u l=3u ng=1 as=2.312p ad=2.312p ps=14.28u pd=14.28u
XC7 s7 vc n7 vss sg13_lv_nmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XN7 n7 vnb vss vss sg13_lv_nmos w=6.8u l=3u ng=1 as=2.312p ad=2.312p ps=14.28u pd=14.28u
XC8 s8 vc n8 vss sg13_lv_nmos w=30u l=0.5u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XN8 n8 vnb vss vss sg13_lv_nmos w=6.8u l=3u ng=1 as=2.312p ad=2.312p ps=14.28u pd=14.28u

* WIRING
Cfd fd vss 3f  ; wire
Cnr nr vss 5f  ; wire
Cnr2 nr2 vss 2f  ; wire
Cvnb vnb vss 30f  ; wire along the eight sinks
Cvc vc vss 30f  ; wire along the eight sinks
Cnb2 nb2 vss 2f  ; wire
Chb hb vss 2f  ; wire
Cn1 n1 vss 2f  ; wire
Cn2 n2 vss 2f  ; wire
Cn3 n3 vss 2f  ; wire
Cn4 n4 vss 2f  ; wire
Cn5 n5 vss 2f  ; wire
Cn6 n6 vss 2f  ; wire
Cn7 n7 vss 2f  ; wire
Cn8 n8 vss 2f  ; wire

.ends celgm_bank
