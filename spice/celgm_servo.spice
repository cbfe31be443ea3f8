.subckt celgm_servo vdd vss lev sense target out active_n

* IDLE
* The test block holds lev at vss while idle. The bias nodes are tied to vss, so that no node
* floats and the full supply stands across the head cut alone. A floating node here made the
* whole IP's .op fail when cold, and ties across the long bias devices leaked more.
Xmh head active_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; short cut, under 5 mV at 10 uA
Xmoff gate active_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; shunt off
Xheadoff head active_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum switches, no current when idle
Xpboff pb active_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtailoff tail active_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlimitoff limit active_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TAIL BIAS
Xmb pb lev vss vss sg13_lv_nmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u   ; as the level diode
Xmpb pb pb head vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; V_SD 0.15 V left at slow, -40 C
Xmt tail pb head vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT PAIR
* PMOS inputs, because the pair's tail sits near 0.43 V where an NMOS input has no
* headroom when slow and cold. The bulk sits on the tail to keep V_SG low.
Xmin1 d1 sense tail tail sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; weak inversion, sense on the diode side
Xmin2 gate target tail tail sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* MIRROR LOAD
Xml1 d1 d1 vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; long, for gain and a low offset
Xml2 gate d1 vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SHUNT
Xms out gate limit vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; near the load's V_GS at 10 uA
* The shunt's current is limited to about twelve times the level diode's, 60 uA at typical, so that
* a servo driven to its rail while the sink hold carries the tail cannot drag vgt and s8 down.
Xmlimit limit lev vss vss sg13_lv_nmos w=9u l=1u as=3.06p ad=3.06p ps=19.68u pd=19.68u   ; twelve level diodes, in triode below 30 uA

* COMPENSATION
* The 44 um plate is drawn as four of 22 um, since a plate over 30 um a side breaks Magic's Slt.c.
* The servo bench's margin moved by 0.03 deg at typical, 27 C.
Xcm_1 out nz cap_cmim w=22u l=22u   ; Miller, 3 pF, so the servo crosses the pair's triode region slowly on waking
Xcm_2 out nz cap_cmim w=22u l=22u
Xcm_3 out nz cap_cmim w=22u l=22u
Xcm_4 out nz cap_cmim w=22u l=22u
Xrz nz gate vss rppd w=0.5u l=19u   ; about 10 kOhm, near 1/gm of the shunt
.ends
