.subckt celgm_ota vdd vss inp inn out run run_n

* POWER-DOWN CUT
Xmh vddo run_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmf tfoot run vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; cuts the path from VP through the input pair

* INPUT PAIR
Xmin1_1 d1 inp tail vss sg13_lv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; long for gain and a low threshold, deep weak inversion
Xmin1_2 d1 inp tail vss sg13_lv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmin2_1 out inn tail vss sg13_lv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmin2_2 out inn tail vss sg13_lv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* MIRROR LOAD
* Near MP1's current density, so d1 sits within 30 mV of VP and the offset stays under 2 mV.
* A load of 6 um or less can't carry half of a large tail, and the OTA then holds VP low
* with both drains at the tail (a second operating point).
Xml1 d1 d1 vddo vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xml2 out d1 vddo vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* TAIL FROM A
Xmt tail inn tfoot vss sg13_lv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; 0.2 of M1, 4 uA

.ends
