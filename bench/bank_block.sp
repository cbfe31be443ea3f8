* celgm_bank alone: the eight sink currents into 0.6 V with VP on MP1's diode
.include ../spice/celgm_bank.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* SUPPLY AND CONTROLS, RUNNING
Vsupply vdd 0 {vdd}
Vss vss 0 0
Vrun run vss {vdd}
Vrun_n run_n vss 0

* VP FROM MP1 AS A DIODE, EIGHT 10/4 UM FINGERS AS THE FEED
Xmp1_1 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_2 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_3 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_4 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_5 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_6 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_7 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_8 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Icore vp vss 20u

* SINKS INTO 0.6 V, ONE AMMETER EACH
Vout out vss 0.6
Vam1 out s1 0
Vam2 out s2 0
Vam3 out s3 0
Vam4 out s4 0
Vam5 out s5 0
Vam6 out s6 0
Vam7 out s7 0
Vam8 out s8 0
Xbank vdd vss vp run run_n s1 s2 s3 s4 s5 s6 s7 s8 celgm_bank

.control
op
let sink = vector(8)
let sink[0] = 1e6*i(vam1)
let sink[1] = 1e6*i(vam2)
let sink[2] = 1e6*i(vam3)
let sink[3] = 1e6*i(vam4)
let sink[4] = 1e6*i(vam5)
let sink[5] = 1e6*i(vam6)
let sink[6] = 1e6*i(vam7)
let sink[7] = 1e6*i(vam8)
let mean_ua = mean(sink)
let spread_pct = 100*vecmax(abs(sink/mean_ua - 1))
let sink1_ua = sink[0]
let sink2_ua = sink[1]
let sink3_ua = sink[2]
let sink4_ua = sink[3]
let sink5_ua = sink[4]
let sink6_ua = sink[5]
let sink7_ua = sink[6]
let sink8_ua = sink[7]
print sink1_ua sink2_ua sink3_ua sink4_ua sink5_ua sink6_ua sink7_ua sink8_ua
print mean_ua
print spread_pct
.endc
.end
