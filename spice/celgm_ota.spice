.subckt celgm_ota vdd vss inp inn out run run_n

* POWER-DOWN CUT
Xmh vddo run_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmf tfoot run vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; cuts the path from VP through the input pair

* INPUT PAIR
Xmin1 d1 inp tail vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; longer than M1, lower threshold, weak inversion at 2 uA
Xmin2 out inn tail vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* MIRROR LOAD
Xml1 d1 d1 vddo vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xml2 out d1 vddo vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TAIL FROM A
Xmt tail inn tfoot vss sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; 0.2 of M1, 4 uA

* WIRE
Cw_d1 d1 vss 3f
Cw_tail tail vss 3f
Cw_out out vss 3f
Cw_vddo vddo vss 3f
Cw_tfoot tfoot vss 2f
.ends
