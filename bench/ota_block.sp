* celgm_ota alone: transconductance and tail current with both inputs at the core's V(A)
.include ../spice/celgm_ota.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* SUPPLY AND CONTROLS, RUNNING
Vsupply vdd 0 {vdd}
Vss vss 0 0
Vrun run vss {vdd}
Vrun_n run_n vss 0

* COMMON MODE FROM AN M1-LIKE DIODE, THREE LAYERS OF SIX UNITS AT 20 UA
Xm1_1 a a x vss sg13_lv_nmos w=1.5u l=1u m=6 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm1_2 x a y vss sg13_lv_nmos w=1.5u l=1u m=6 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm1_3 y a vss vss sg13_lv_nmos w=1.5u l=1u m=6 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Iref vdd a 20u

* DIFFERENTIAL INPUT ABOUT V(A)
Vinp inp a dc 0 ac 0.5
Vinn inn a dc 0 ac 0.5 180

* OUTPUT HELD AT 0.7 V
Vhold hold vss 0.7
Vout out hold 0

* OTA, ITS VSS THROUGH THE TAIL AMMETER
Vtail vss_ota vss 0
Xota vdd vss_ota inp inn out run run_n celgm_ota

.control
op
let va = v(a)
let tail_ua = 1e6*i(vtail)
let out_ua = 1e6*i(vout)
print va
print tail_ua
print out_ua
ac lin 1 1k 1k
let gm_us = 1e6*real(i(vout))
print gm_us
.endc
.end
