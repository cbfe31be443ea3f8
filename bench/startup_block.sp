* celgm_startup alone: injector current into A while the core runs, and while VP is stuck at vdd
.include ../spice/celgm_startup.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* SUPPLY AND CONTROLS, RUNNING
Vsupply vdd 0 {vdd}
Vss vss 0 0
Vrun run vss {vdd}
Vrun_n run_n vss 0

* RUNNING CORE: VP FROM MP1 AS A DIODE, EIGHT FINGERS AS IN CELGM_CORE
Xmp1_1 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_2 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_3 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_4 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_5 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_6 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_7 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmp1_8 vp vp vdd vdd sg13_lv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Icore vp vss 20u
Va_running a_running vss 0.3
Xrunning vdd vss vp a_running run run_n celgm_startup

* STALLED CORE: VP AT VDD
Va_stalled a_stalled vss 0.3
Xstalled vdd vss vdd a_stalled run run_n celgm_startup

.control
op
let vp_running = v(vp)
let inject_running_na = 1e9*i(va_running)
let inject_stalled_ua = 1e6*i(va_stalled)
print vp_running
print inject_running_na
print inject_stalled_ua
.endc
.end
