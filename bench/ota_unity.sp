* celgm_ota alone: unity-gain frequency and phase margin into the core's Miller capacitor, driven from inp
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

* INP DRIVEN ABOUT V(A), INN ON A
* In the loop the signal arrives on B (inp) while the 7.8 pF filter holds A, so only inp is
* driven and its path through the mirror is the one that counts.
Vinp inp a dc 0 ac 1

* OUTPUT INTO CC
* The core's Miller capacitor sets the loop's crossover near gm/(2 pi Cc). The output's DC
* level is left to the OTA.
Cload out vss 1.9p

Xota vdd vss inp a out run run_n celgm_ota

.control
op
let out_v = v(out)
print out_v
ac dec 100 100k 100meg
let phase = 180/pi*cph(v(out))
meas ac f_unity when vdb(out)=0 fall=1
meas ac phase_unity find phase at=f_unity
let f_unity_mhz = f_unity/1e6
let pm_deg = 180 + phase_unity
print f_unity_mhz
print pm_deg
.endc
.end
